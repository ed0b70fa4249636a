* a deck as the sign-off writes it, with the kit's model files and the cells included
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include stress_cells.spice
xhvgm vdd 0 hvgm
vvdd vdd 0 3.3
.tran 1u 2m
.control
save all
run
write stress_include.raw
.endc
.end
