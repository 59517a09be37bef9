bootstrap switch at ff_hot, first track from 0 V and steps between the over-range inputs

* the kit's ff models, written beside the deck by the test from $PDK_ROOT
.include ff_models.spice
.temp 85
.param vdd=1.98

* the cell as drawn, extracted by signoff
.include ../extracted/albite_bootstrap_switch.spice

* supply ramps from zero through 5 ohm
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 5

* input through 50 ohm, stepping while the switch holds between 0.15 V and 1.65 V, the pin
* levels of -1.5 V and +1.5 V differential, 0.3 V beyond full scale
vinput vin_source 0 pwl(0 1.65 300n 1.65 301n 0.15 800n 0.15 801n 1.65)
rinput vin_source vin 50

* sample low for two cycles after power-up, then three 187.5 ns tracks at 2 MS/s
vsample sample_source 0 pwl(0 0 82.5n 0 83.5n {vdd} 270n {vdd} 271n 0
+ 582.5n 0 583.5n {vdd} 770n {vdd} 771n 0 1082.5n 0 1083.5n {vdd} 1270n {vdd} 1271n 0)
rsample sample_source sample 50

x1 vin vout sample vdd 0 albite_bootstrap_switch

* top plate of one DAC side, starting at 0 V
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=50.4 L=50.4 MF=1

.control
set num_threads=1
set filetype=ascii

* Gear integration with 20 ps steps, because trapezoidal ringing on the sample edges reads as tens of mV of false overshoot.
option method=gear
save v(vin) v(vout) v(sample) v(vdd) v(x1.sampleb) v(x1.grounding) v(x1.bottom) v(x1.cascode) v(x1.gate) v(x1.top)
tran 10p 1.4u 0 20p
write bootstrap_overstress.raw
.endc

.end
