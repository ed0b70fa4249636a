* integration and device bypass for the benches that the stress measurement rates
* Trapezoidal steps with the default charge tolerance gave a one-point spike of -7.3 V
* on a weakly held node and a MIM margin 0.45 V too low in the held-reset run at tt.
* Gear agreed with a charge tolerance of 1e-16 on every margin within 17 mV, at 0.63 of
* its run time.
.option method=gear

* Device bypass skips the model of a device whose terminals have not moved. At tt it
* moved every margin of stress and wake by at most 2.5 mV and cut their run time by
* about a fifth. actuate and negpeak run without it, because it shifted the disturbance
* by 7.6 mV and the negative-side peak by 2 %.
.option bypass=1
