albite datasheet
================

albite is a 10-bit, 2 MS/s fully differential SAR ADC for SKY130. It converts a plus or minus 1.2 V differential input about a 0.9 V common mode against references of 0.3 V and 1.5 V, from a 32 MHz clock with 16 cycles a conversion. The analog top (``albite_adc``) holds the two bootstrapped sampling switches, the two capacitive DACs with their drivers, the sub-array switch and the comparator. The SAR logic (``albite_sar``) is synthesisable SystemVerilog and is described in the logic reference.

Every figure in this datasheet comes from the schematic, with junction areas and estimated wire loads, simulated in ngspice with the kit's models. No block is drawn or extracted yet. Each figure names the bench that printed it, in the run of ``signoff run signoff/albite.toml`` that the project's check makes at the specification's three corners. The mismatch figures come from 30 fixed-seed samples at tt.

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
   Each side has 512 units of ``sky130_fd_pr__cap_mim_m3_1`` at 2.09 um by 2.09 um, each its own instance, so that each draws its own mismatch. Weights 8 to 4 (496 units) sit on the main top plate. Weights 3 to 1, the LSB unit and a dummy on vrefn (16 units) sit on a sub-array. Sixty-nine drivers a side drive the bottom plates, one driver for each eight units and one for each smaller half.

Sub-array switch
   While ``sample`` is high the two sub-array top plates are shorted together, so they hold no differential charge. After ``sample`` falls, a non-overlapping generator opens that short and, about 1.4 ns to 2.4 ns after the sampling switches are off, joins each sub-array to its main top plate through a low-threshold transmission gate. The input is therefore sampled on 496 units plus the top-plate parasitics while all 512 units switch, and the full scale is 1.2 V times 512 over 496 plus the parasitics in units.

Sampling switch
   A bootstrapped ``nfet_g5v0d10v5`` with a 0.5 pF MIM bootstrap capacitor. Every device that can see more than 1.98 V between two terminals is a 5 V device, including the inverter that drives the switch's internal phase, whose output overshoots vdd by a few millivolts.

Comparator
   A double-tail dynamic comparator. The first stage's cross-coupled ``pfet_01v8_lvt`` control transistors pull the losing node back to vdd, and ``nfet_01v8_lvt`` switches under the 12/0.5 um input pair cut the path that they would otherwise open. A NOR SR latch holds the decision. The clock is gated with ``enable`` inside the cell.

Electrical characteristics
--------------------------

========================================================= ============== ============== ============== =================
figure                                                    tt             ss_cold        ff_hot         bench
========================================================= ============== ============== ============== =================
comparator decision time at 1 mV, worse sign              1.29 ns        1.29 ns        1.47 ns        comparator_delay
losing node recovery before the clock falls               0.86 V         0.84 V         0.81 V         comparator_delay
comparator input-referred noise, estimated from .noise    300 uV         247 uV         342 uV         comparator_noise
comparator offset sigma, 30 samples                       2.38 mV                                      comparator_offset
comparator energy per decision                            0.70 pJ        0.38 pJ        1.20 pJ        comparator_energy
DAC mid-scale DNL, 3 sigma of 30 samples                  -0.19, +0.16                                 dac_dnl
                                                          LSB
input range, half the span between the end transitions    1.226 V        1.228 V        1.223 V        dac_dnl
DAC reach against the nominal, at the top plates          0.986          0.988          0.982          dac_dnl
largest DAC half settled to 1/4 LSB                       2.0 ns         4.0 ns         1.4 ns         dac_dnl
sub-array join after the sampling switch is off           1.69 ns        2.43 ns        1.36 ns        dac_dnl
five DC codes against their endpoint line                 0.75 LSB       0.50 LSB       0.50 LSB       adc_dc
mean current from vdd, vrefp and vrefn                    30.3 uA        32.3 uA        40.3 uA        adc_dc
========================================================= ============== ============== ============== =================

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The first stage is held at the midpoint of its fall, and the output density is referred to the input through the gain from v(inp) - v(inn) and integrated over 1/(2 t_int), with t_int taken from a transient at the same corner. The energy per decision is set by the specification at the typical corner only. At ff_hot it is higher, because both low-threshold control pMOS conduct while fn and fp are still balanced.

Transfer and gain
-----------------

At tt, adc_dc converts -1.1993, -0.5993, 0.0007, 0.6007 and 1.2007 V to codes 10, 261, 512, 763 and 1013. The steps between these codes differ by one code at most, and the 0.75 LSB against the endpoint line is the truncation of the five codes. The input range of 1.226 V gives a gain error of -2.1% against plus or minus 1.2 V at tt, and -2.3% and -1.9% at ss_cold and ff_hot. The gain error follows the top-plate parasitics and the MIM corner, and inputs up to plus or minus 1.2 V convert without reaching an end code at every corner.

.. image:: transfer.png

.. image:: conversion_tt.png

.. image:: comparator_tt.png

The plots are made by ``doc/plots.py`` from the adc_dc runs at the three corners and the comparator_delay run at tt.

Power
-----

At 2 MS/s and tt the analog blocks draw 30.3 uA from vdd, vrefp and vrefn together, each source's mean current counted by its magnitude. The vdd share is 8.8 uA and each reference carries about 10.8 uA. The logic is co-simulated in these runs, so its current is not included. About 51 registers at 32 MHz are expected to add about 40 uA, and the figure will come from the flow's power report once the flow is built.

Power-up
--------

adc_dc starts every corner from unpowered supplies, which ramp to their values in 100 ns. The logic is reset while the supplies settle and then holds ``sample`` low for two cycles so that the bootstrap capacitors charge before the first track. The first conversion after reset is valid.
