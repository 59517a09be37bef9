albite datasheet
================

albite is a 10-bit, 2 MS/s fully differential SAR ADC for SKY130. It converts a plus or minus 1.2 V differential input about a 0.9 V common mode against references of 0.3 V and 1.5 V, from a 32 MHz clock with 16 cycles a conversion. The analog top (``albite_adc``) holds the two bootstrapped sampling switches, the two capacitive DACs with their drivers, the sub-array switch and the comparator. The SAR logic (``albite_sar``) is synthesisable SystemVerilog and is described in the logic reference.

The comparator is drawn, and its figures come from its extracted layout (capacitance only). The other blocks are simulated from their schematics with junction areas, and the benches of the DAC and the whole converter load the top plates with the extracted comparator. All simulations use ngspice with the kit's models. Each figure names the bench that printed it, in the run of ``signoff run signoff/albite.toml`` that the project's check makes at the specification's three corners, on this revision. The mismatch figures come from 30 fixed-seed samples at tt.

Operating conditions
--------------------

============================ =========== ============ ===========
condition                    tt          ss_cold      ff_hot
============================ =========== ============ ===========
process                      typical     slow         fast
vdd                          1.8 V       1.62 V       1.98 V
temperature                  27 C        -40 C        85 C
MIM and resistor corner      typical     high         low
============================ =========== ============ ===========

The references stay at 0.3 V and 1.5 V and the input common mode at 0.9 V at every corner.

Analog top ports
----------------

================= ========= =====================================================================
port              direction function
================= ========= =====================================================================
vinp, vinn        input     differential input, sampled while ``sample`` is high
clk               input     32 MHz clock, the comparator evaluates while it is high
sample            input     1 closes the sampling switches and shorts the sub-arrays
enable            input     gates the comparator clock, changed only while ``clk`` is low
level_p[16:0]     input     bottom-plate levels of the P DAC, 1 selects vrefp
level_n[16:0]     input     bottom-plate levels of the N DAC, 1 selects vrefp
q                 output    decision, 1 when top_p is higher, held through reset
vrefp, vrefn      supply    references, 1.5 V and 0.3 V
vdd, vss          supply    1.62 V to 1.98 V, ground
================= ========= =====================================================================

level[2k] drives the upper half of weight k and level[2k-1] its lower half, for k from 8 down to 1, with 2^(k-1) units in each half, and level[0] drives the LSB unit. The sampling state is 17'h15555 on both sides.

Design
------

Capacitive DAC
   Each side has 512 units of ``sky130_fd_pr__cap_mim_m3_1`` at 2.09 um by 2.09 um, each its own instance, so that each draws its own mismatch. Weights 8 to 4 and weight 2 (500 units) sit on the main top plate. Weights 3 and 1, the LSB unit and a dummy on vrefn (12 units) sit on a sub-array. Sixty-nine drivers a side drive the bottom plates, one driver for each eight units and one for each smaller half.

Sub-array switch
   While ``sample`` is high the two sub-array top plates are shorted together, so they hold no differential charge. After ``sample`` falls, a non-overlapping generator opens that short and, about 1.4 ns to 2.4 ns after the sampling switches are off, joins each sub-array to its main top plate through a low-threshold transmission gate. The input is therefore sampled on 500 units plus the top-plate parasitics while all 512 units switch, and the full scale is 1.2 V times 512 over 500 plus the parasitics in units.

Sampling switch
   A bootstrapped ``nfet_g5v0d10v5`` with a 0.58 pF MIM bootstrap capacitor. Every device that can see more than 1.98 V between two terminals is a 5 V device, including the inverter that drives the switch's internal phase, whose output overshoots vdd by a few millivolts. The capacitor's bottom plate is grounded through a device driven by a small inverter from the boosted gate, so the plate stays grounded until the gate has risen and no junction beside it is forward-biased by more than 0.3 V in any phase of a conversion.

Comparator
   A double-tail dynamic comparator. The first stage's cross-coupled ``pfet_01v8_lvt`` control transistors pull the losing node back to vdd, and ``nfet_01v8_lvt`` switches under the 12/0.5 um input pair cut the path that they would otherwise open. A NOR SR latch holds the decision. The clock is gated with ``enable`` inside the cell. The layout is described below.

Electrical characteristics
--------------------------

========================================================= ============== ============== ============== ========== =================
figure                                                    tt             ss_cold        ff_hot         source     bench
========================================================= ============== ============== ============== ========== =================
comparator decision time at 1 mV, worse sign              1.40 ns        1.77 ns        1.52 ns        extracted  comparator_delay
losing node recovery before the clock falls               0.89 V         0.84 V         0.88 V         extracted  comparator_delay
comparator input-referred noise, estimated from .noise    305 uV         245 uV         358 uV         extracted  comparator_noise
comparator offset sigma, 30 samples                       2.29 mV                                      extracted  comparator_offset
comparator energy per decision                            0.77 pJ        0.47 pJ        1.27 pJ        extracted  comparator_energy
DAC mid-scale DNL, 3 sigma of 30 samples                  -0.22, +0.22                                 schematic  dac_dnl
                                                          LSB
input range, half the span between the end transitions    1.214 V        1.216 V        1.210 V        schematic  dac_dnl
DAC reach against the nominal, at the top plates          0.983          0.986          0.979          schematic  dac_dnl
largest DAC half settled to 1/4 LSB                       2.0 ns         2.8 ns         1.4 ns         schematic  dac_dnl
sub-array join after the sampling switch is off           1.67 ns        2.44 ns        1.39 ns        schematic  dac_dnl
five DC codes against their endpoint line                 0.50 LSB       0.00 LSB       0.75 LSB       schematic  adc_dc
mean current from vdd, vrefp and vrefn                    31.0 uA        33.1 uA        40.8 uA        schematic  adc_dc
========================================================= ============== ============== ============== ========== =================

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The transient that sets the operating point ties fn to fp through 1 ohm, so that they fall together as in a balanced comparator, and reads the level where the common fall ends. The first stage is then held at the midpoint of its fall, and the output density is referred to the input through the gain from v(inp) - v(inn) and integrated over 1/(2 t_int), with t_int taken from that transient. The specification sets the energy per decision at the typical corner only, so the figures at ss_cold and ff_hot come from ``signoff sim signoff/albite.toml comparator_energy --corner CORNER`` on the same revision. At ff_hot the energy is higher, because both low-threshold control pMOS conduct while fn and fp are still balanced.

The decision time meets its 3 ns limit at every corner, but misses the design target of 1.5 ns, half the limit, at ss_cold and ff_hot. The drawn wiring adds about 14 fF to each of fn and fp, and a wider tail that would recover the time would raise the noise at ff_hot past its target. The miss is listed in ``signoff/pending``.

Transfer and gain
-----------------

At tt, adc_dc converts -1.1993, -0.5993, 0.0007, 0.6007 and 1.2007 V to codes 5, 258, 512, 765 and 1019. The steps between these codes differ by one code at most, and the 0.50 LSB against the endpoint line is the truncation of the five codes. The input range of 1.214 V gives a gain error of -1.1% against plus or minus 1.2 V at tt, and -1.3% and -0.8% at ss_cold and ff_hot. The gain error follows the top-plate parasitics and the MIM corner, and inputs up to plus or minus 1.2 V convert without reaching an end code at every corner.

Inputs beyond full scale give the end codes. adc_overrange converts -1.5 V, +1.5 V and then 0.7 mV at tt, and reads 0, 1023 and 512, the last being the ideal code, so a conversion after an over-range input is not disturbed. The top plates stay between -8 mV and 1.651 V and the boosted gates reach 3.33 V in that run. The bootstrap overstress test steps its input between the pin levels of plus and minus 1.5 V at ff_hot and holds every device within its rating.

.. image:: transfer.png

.. image:: conversion_tt.png

.. image:: comparator_tt.png

The plots are made by ``doc/plots.py`` from the adc_dc runs at the three corners and the comparator_delay run at tt, both with the extracted comparator.

Comparator layout
-----------------

``layout/albite_comparator.tcl`` draws the comparator in Magic with the kit's device generators and its own wiring, and ``make layout`` writes it to ``build/layout/albite_comparator.gds``. The input pair is a common-centroid cross-quad, each half split into four fingers of 3/0.5 um placed ABBA over BAAB, with a dummy finger at each end of each row and its own substrate-tap ring. The control pair and the switch pair are each drawn AABB with end dummies, so that each device's two fingers share one drain strip and fn and fp carry the same drain area. fn and fp run up mirrored spines, and the control pair's gate tracks both run above the pair and change places at its axis, so the two nets see the same neighbours. The gated clock reaches the precharge devices up both outer sides and across the top on metal 4.

============================================== =================
figure                                         value
============================================== =================
size                                           15.3 um x 32.5 um
area                                           497 um2
extracted wiring capacitance, all nets         87 fF
wiring capacitance on fn and on fp             14.3 fF each
============================================== =================

``signoff run signoff/albite_comparator.toml`` signs the layout off (SIGNOFF PASS): no error in KLayout's DRC deck or Magic's full rules, an LVS match, and the decision time on the extraction at every corner. The same run plants a cross-quad finger wired to the wrong input, which LVS catches, and a control pMOS with its gate on its own drain, which stops the decision and fails the decision time. The per-net capacitances come from ``signoff extract signoff/albite_comparator.toml``. The picture is drawn by ``doc/layout_png.py``.

.. image:: comparator_layout.png

Power
-----

At 2 MS/s and tt the analog blocks draw 31.0 uA from vdd, vrefp and vrefn together, each source's mean current counted by its magnitude. The vdd share is 9.5 uA and each reference carries about 10.8 uA. The logic is co-simulated in these runs, so its current is not included. About 51 registers at 32 MHz are expected to add about 40 uA, and the figure will come from the flow's power report once the flow is built.

Power-up
--------

adc_dc starts every corner from unpowered supplies, which ramp to their values in 100 ns. The logic is reset while the supplies settle and then holds ``sample`` low for two cycles so that the bootstrap capacitors charge before the first track. The first conversion after reset is valid. While the supply ramps, the source junction of the bootstrap switch's top-side pMOS conducts into its own well by up to 0.95 V, because the boosted node and that well can charge only through it until the device turns on. It lasts only while the supplies ramp and is listed in ``signoff/pending``.
