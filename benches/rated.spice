* integration for the benches that the stress measurement rates
* Trapezoidal steps with the default charge tolerance gave a one-point spike of -7.3 V
* on a weakly held node and a MIM margin 0.45 V too low in the held-reset run at tt.
* Gear agreed with a charge tolerance of 1e-16 on every margin within 17 mV, at 0.63 of
* its run time.
.option method=gear

