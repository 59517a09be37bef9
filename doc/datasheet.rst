albite datasheet
================

albite is a 10-bit, 2 MS/s fully differential SAR ADC for SKY130. It converts a plus or minus 1.2 V differential input about a 0.9 V common mode against references of 0.3 V and 1.5 V, from a 32 MHz clock with 16 cycles a conversion. A second speed of 250 kS/s, selected by the ``slow`` pin, follows each conversion with seven idle frames, so the converter draws a fraction of its current. The analog top (``albite_adc``) holds the two bootstrapped sampling switches, the two capacitive DACs with their drivers, the sub-array switch and the comparator. The SAR logic (``albite_sar``) is synthesisable SystemVerilog and is described in the logic reference.

Every leaf cell is drawn: the comparator, the capacitor array, the sampling switch, the bottom-plate driver and the sub-array switch. Every bench simulates their extracted layouts (capacitance only), and the analog top adds estimated loads for the routes that no drawn cell holds. A converter figure marked extracted comes from a run with all five leaves extracted. The SNDR, ENOB, INL and DNL come from the Python model in ``model/``, whose parameters the adc_model bench simulates at each corner. All simulations use ngspice with the kit's models. Each figure names the bench that printed it, in the run of ``signoff run signoff/albite.toml`` that the project's check makes at the specification's three corners, on this revision. The mismatch figures come from 30 fixed-seed samples at tt.

Features
--------

- 10 bits at 2 MS/s from a 32 MHz clock, 16 cycles a conversion, six of them tracking.
- Plus or minus 1.2 V differential full scale about a 0.9 V common mode, with references of 0.3 V and 1.5 V.
- Bootstrapped nMOS sampling switches and top-plate sampling on binary split-half DACs of 512 MIM units a side, which keep the comparator's common mode constant through the conversion.
- A sub-array of 16 switching units per side that samples no input and recovers the full scale that the top-plate parasitics would take.
- A capacitor array drawn in Magic, 271 um by 37 um a side, with every unit's wiring equal and the largest weights interleaved across its width.
- Bootstrapped sampling switches sized for an SFDR of 70 dBc or more near Nyquist, drawn and extracted.
- A double-tail dynamic comparator whose cross-coupled pMOS control transistors pull the losing node back to vdd, with an SR latch and a clock gate, drawn and extracted.
- Bottom-plate drivers one array column wide and a sub-array switch with its non-overlapping generator, drawn and extracted, which leave the analog blocks 0.25 uA or less through the idle frames at every corner.
- Synchronous logic of 56 falling-edge registers, 51 of them behind 11 integrated clock gates, placed and routed with the kit's standard cells.
- A second speed of 250 kS/s from the same clock, whose codes equal those at 2 MS/s.
- SNDR of 60.3 dB to 60.7 dB (ENOB 9.72 to 9.79) over the corners, from the model, and of 60.9 dB to 61.3 dB near Nyquist from a transistor sine with the comparator's noise added.
- 40.0 uA for the analog blocks and 43.3 uA for the logic at 2 MS/s and tt, 4.4 uA and 15.5 uA at 250 kS/s.
- Supply 1.62 V to 1.98 V, temperature -40 C to 85 C.

Pins
----

A converter instance is the analog top and the logic, connected as the converter benches connect them. Its pins are the following.

=============== ========= ====== ================================================================
pin             direction width  function
=============== ========= ====== ================================================================
vinp, vinn      input     1      differential input, 0.9 V common mode, plus or minus 1.2 V
clk             input     1      32 MHz clock to the logic and to the comparator
rst_n           input     1      synchronous reset, active low, taken on the falling edge
slow            input     1      1 selects 250 kS/s, 0 selects 2 MS/s, asynchronous to ``clk``
data            output    10     result, MSB first, new at the falling edge of cycle 9
valid           output    1      1 for one cycle while ``data`` is new, once a conversion
vrefp, vrefn    supply    1      references, 1.5 V and 0.3 V
vdd, vss        supply    1      1.62 V to 1.98 V, ground
=============== ========= ====== ================================================================

Inside the instance the logic drives ``sample``, ``enable``, ``level_p[16:0]`` and ``level_n[16:0]`` of the analog top and takes the comparator's ``q`` as its ``decision``. These outputs must arrive within 3 ns of the falling clock edge, which the logic's flow constrains.

Conversion frame
----------------

The comparator evaluates while ``clk`` is high in cycles 0 to 9, and the logic acts on every falling edge. In the diagram a high level is drawn with ``-``, a comparison with ``C`` and a change of the level vectors or of ``data`` with ``x``.

.. code-block:: text

   cycle    15  0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0
   clk      --__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__
   sample   --________________________________________------------------------______
   enable   __----------------------------------------________________________------
   compare      CC  CC  CC  CC  CC  CC  CC  CC  CC  CC                          CC
   levels         x   x   x   x   x   x   x   x   x   x                           x
   valid    __________________________________________----__________________________
   data                                               x

At the falling edge of cycle n from 0 to 8 the logic takes decision n and switches the next weight. At the falling edge of cycle 9 it takes the last decision, loads ``data``, raises ``valid`` for one cycle, clears ``enable``, returns both DACs to their sampling state and raises ``sample``. The input is tracked for six cycles (187.5 ns) and sampled at the falling edge of cycle 15, half a cycle before comparison 0. ``enable`` changes only while ``clk`` is low, so the comparator's clock gate never cuts a pulse short. After reset the logic holds ``sample`` low for two cycles so that the bootstrap capacitors charge, then starts with a tracking phase, and the first conversion after reset is valid.

Frame at 250 kS/s
-----------------

With ``slow`` high each conversion frame is followed by seven idle frames, so a conversion takes 128 cycles (4 us). Through the idle frames ``sample`` stays high and the input is tracked, ``enable`` stays low so the comparator is not clocked, and every bottom plate stays at its sampling level. Tracking lasts 118 cycles (3.69 us), through which the bootstrap capacitor alone holds the sampling switch's gate. In the diagram each character stands for two cycles.

.. code-block:: text

   frame     conversion  idle 1    idles 2 to 6  idle 7    conversion
   sample    _____---    --------  ---  ...  --  --------  _____---
   enable    -----___    ________  ___  ...  __  ________  -----___
   compare   CCCCC                                         CCCCC
   valid     _____-__    ________  ___  ...  __  ________  _____-__
   data           x                                             x

``slow`` may change at any time. The logic takes it through a two-register synchronizer and acts on it only at the falling edge of cycle 9, where a conversion ends, so a change never shortens a conversion or a tracking phase and the first conversion at the new speed is valid. A change before the falling edge of cycle 7 of a conversion sets the tracking phase that follows that conversion, and a later one sets the phase after the next conversion. ``valid`` pulses once for every conversion at either speed, and ``data`` holds its value through the idle frames. A reset in an idle frame starts the same warm-up as any other reset, with a tracking phase of six cycles.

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

The references stay at 0.3 V and 1.5 V and the input common mode at 0.9 V at every corner. Every converter figure holds with each input driven through 50 ohm and each reference and the supply through 5 ohm without decoupling, as adc_dc drives them. The input source must settle the sampling capacitance of about 5.7 pF a side within the 187.5 ns track, and the reference sources must deliver the DAC's charge within each half cycle, so an input source of 10 kohm or undecoupled references of 1 kohm fail. Runs of adc_dc's deck on the extraction at tt with only those resistances changed, outside the sign-off, gave codes 7, 255, 512, 768 and 1017 with each reference through 1 kohm, 4.5 LSB from the endpoint line, and codes 25, 250, 501, 755 and 1008 with each input through 10 kohm, up to 19 codes from the 6, 259, 512, 765 and 1018 that the deck gives as it stands.

Analog top ports
----------------

The analog top is a SPICE subcircuit whose ports are these.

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
   Each side has 511 switching units of ``sky130_fd_pr__cap_mim_m3_1`` at 2.09 um by 2.09 um, each its own instance, so that each draws its own mismatch. Weights 8 to 4 sit on the main top plate, except the top unit of weight 4's upper half (495 units). Weights 3, 2 and 1, the LSB unit and that moved unit (16 units) sit on a sub-array. The moved unit has a bottom-plate port of its own, which its octet's driver joins outside the array. Sixty-nine drivers a side drive the bottom plates, one driver for each eight units and one for each smaller half. The array is drawn and described below.

Bottom-plate driver
   A vdd inverter followed by an inverter between vrefp and vrefn, so out is vrefp when in is 1. The input inverter is a 1.26/0.35 um ``pfet_01v8`` and a 0.42/0.18 um ``nfet_01v8``, sized to the output stage's two gates and long enough that the 138 drivers leak 2.0 nA together at ff_hot. The output stage is a 4.2/0.15 um pMOS in two fingers from vrefp and a 1.26/0.15 um nMOS from vrefn, which settle one octet within 1 mV in 3 ns at every corner. Its off device always has its gate beyond its source, by vdd less vrefp for the pMOS and by vrefn for the nMOS.

Sub-array switch
   While ``sample`` is high the two sub-array top plates are shorted together through a low-threshold transmission gate, so they hold no differential charge from the conversion before. After ``sample`` falls, a non-overlapping generator opens that short and, about 1.8 ns to 3.2 ns after the sampling switches are off, joins each sub-array to its main top plate through a low-threshold transmission gate. The generator's delays are chains of four 1 um long inverters, and the three pMOS that sit off while ``sample`` is high are 0.25 um long, so the cell leaks well under 1 nA through the idle frames. The input is therefore sampled on 495 units plus the top-plate parasitics while all 511 units switch, and the full scale is 1.2 V times 511 over 495 plus the parasitics in units.

Sampling switch
   A bootstrapped 28/0.5 um ``nfet_g5v0d10v5`` on the substrate with a 1.35 pF MIM bootstrap capacitor. Its on-resistance follows the input through the body effect, and the boost is divided between the capacitor and the gate that it drives, so the width and the capacitor are set together by the switch's own bench, a full-scale sine near Nyquist. The capacitor is about 25 times the switch's gate, and the boosted gate stays 0.91 vdd above the input or more at every corner. Every device that can see more than 1.98 V between two terminals is a 5 V device, including the inverter that drives the switch's internal phase, whose output overshoots vdd by a few millivolts. The capacitor's bottom plate is grounded through a device driven by a small inverter from the boosted gate, so the plate stays grounded until the gate has risen and no junction beside it is forward-biased by more than 0.3 V in any phase of a conversion.

Comparator
   A double-tail dynamic comparator. The first stage's cross-coupled ``pfet_01v8_lvt`` control transistors pull the losing node back to vdd, and ``nfet_01v8_lvt`` switches under the 12/0.5 um input pair cut the path that they would otherwise open. A NOR SR latch holds the decision. The clock is gated with ``enable`` inside the cell. The layout is described below.

Logic
   Every register takes the falling edge of ``clk``, and every output comes straight from a register, so the outputs change once per cycle and only while the clock is low. A 4-bit counter walks the frame, and each decision is held in the level vectors themselves, from which the result is read. All registers but the step counter and ``valid`` take their clock through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp) on the inverted clock. One gate stops them through tracking and the idle frames, and ten gates behind it open only in the cycles where their group of registers changes, one for each weight, one for the result and one for ``sample``, ``enable`` and the count of idle frames. The logic is placed and routed with the kit's sky130_fd_sc_hd cells by the stock OpenROAD flow, as the logic reference describes.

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
driver settling of one octet to 1 mV, worse edge          1.34 ns        2.02 ns        0.98 ns        extracted  driver_settle
sub-array switch break-before-make, smaller edge          2.63 ns        3.93 ns        2.07 ns        extracted  subarray_switch
DAC mid-scale DNL, 3 sigma of 30 samples                  -0.21, +0.21                                 extracted  dac_dnl
                                                          LSB
one array's mid-scale DNL alone, 3 sigma of 30 samples    -0.22, +0.31   -0.21, +0.30   -0.22, +0.32   extracted  dac_array
                                                          LSB            LSB            LSB
one array's top plate with top and sub joined             5.69 pF        6.77 pF        4.74 pF        extracted  dac_array
one array's largest half settled to 1/4 of its LSB        1.1 to 1.4 ns  1.8 to 1.9 ns  0.8 ns         extracted  dac_array
input range, half the span between the end transitions    1.215 V        1.219 V        1.210 V        extracted  dac_dnl
DAC reach against the nominal, at the top plates          0.976          0.980          0.971          extracted  dac_dnl
largest DAC half settled to 1/4 LSB                       1.9 ns         3.6 ns         0.9 ns         extracted  dac_dnl
sub-array join after the sampling switch is off           2.17 ns        3.19 ns        1.77 ns        extracted  dac_dnl
five DC codes against their endpoint line                 0.00 LSB       0.00 LSB       0.00 LSB       extracted  adc_dc
mean current from vdd, vrefp and vrefn                    40.0 uA        42.1 uA        39.5 uA        extracted  adc_dc
model codes against the transistor codes, five inputs     0 LSB          0 LSB          0 LSB          model      adc_model
model's unrounded code outside the transistor code        0.00 LSB       0.00 LSB       0.00 LSB       model      adc_model
SNDR at -0.5 dBFS                                         60.6 dB        60.7 dB        60.3 dB        model      adc_model
ENOB                                                      9.77           9.79           9.72           model      adc_model
largest INL, one mismatch draw                            0.09 LSB       0.07 LSB       0.05 LSB       model      adc_model
largest DNL, one mismatch draw                            0.09 LSB       0.07 LSB       0.04 LSB       model      adc_model
codes at 2 MS/s, 250 kS/s and 2 MS/s, input 1.2007 V      1018 each      1016 each      1020 each      extracted  adc_rate
switch gate droop over the 118-cycle tracking phase       1.43 mV        1.00 mV        2.44 mV        extracted  adc_rate
mean current from vdd, vrefp and vrefn at 250 kS/s        4.44 uA        4.60 uA        4.63 uA        extracted  adc_rate
idle current of the analog blocks, idle frames 2 to 6     0.004 uA       0.002 uA       0.244 uA       extracted  adc_rate
logic current at 2 MS/s                                   43.3 uA                                      flow       logic_flow
logic current at 250 kS/s                                 15.5 uA                                      flow       logic_flow
========================================================= ============== ============== ============== ========== =================

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The transient that sets the operating point ties fn to fp through 1 ohm, so that they fall together as in a balanced comparator, and reads the level where the common fall ends. The first stage is then held at the midpoint of its fall, and the output density is referred to the input through the gain from v(inp) - v(inn) and integrated over 1/(2 t_int), with t_int taken from that transient. The specification sets the energy per decision at the typical corner only, so the figures at ss_cold and ff_hot come from ``signoff sim signoff/albite.toml comparator_energy --corner CORNER`` on the same revision. At ff_hot the energy is higher, because both low-threshold control pMOS conduct while fn and fp are still balanced.

The mid-scale DNL row draws 30 mismatch samples at tt with fixed seeds, and a netlist with other devices draws other values from the same seeds. With every leaf extracted the 30 samples give -0.21 and +0.21 LSB at three sigma, against -0.13 and +0.14 LSB on revision 16b6f18, where the drivers and the sub-array switch were schematics. On that revision ``signoff sim signoff/albite.toml dac_dnl --corner tt --samples 90`` gave -0.16 and +0.19 LSB, a sigma of 0.058 LSB, so 30 samples scatter by about a quarter either way about the sigma that the kit's MIM mismatch gives.

driver_settle and subarray_switch run in the drivers' and the sub-array switch's own configurations, as their layout sections below describe. The dac_array rows at ss_cold and ff_hot come from ``signoff sim signoff/albite_cdac_array.toml dac_array --corner CORNER``, and adc_rate's idle current is the mean current magnitudes of vdd, vrefp and vrefn added over the second to the sixth idle frame.

The decision time meets its 3 ns limit at every corner, but misses the design target of 1.5 ns, half the limit, at ss_cold and ff_hot. The drawn wiring adds about 14 fF to each of fn and fp, and a wider tail that would recover the time would raise the noise at ff_hot past its target. The miss is listed in ``signoff/pending``.

Linearity and noise
-------------------

The SNDR, ENOB, INL and DNL come from the converter model in ``model/albite_model.py``, because a transistor record of thousands of conversions does not fit in the check. The model samples the differential input with the simulated sampling gain and offset and adds the sampled kT/C noise. At each of the ten comparisons it compares the top-plate difference, less the comparator's offset and plus a Gaussian draw of its noise, against zero, and then steps the difference down by the simulated step of the next weight after a 1 or up by its step after a 0. The adc_model bench simulates these parameters at each corner and then runs the model. The sampling gain and every weight's step in both directions come from a DAC deck that samples plus and minus 1 V, switching sample in 0.2 ns as the logic does, and takes each weight's decision in turn, the comparator's threshold from a staircase of 0.1 mV steps on the extracted comparator, and its noise by the method of comparator_noise. In the staircase the comparator's inputs are tracked for two cycles onto 5.4 pF each and then held through the ten comparisons of a frame, as the top plates are in the converter, and each comparison's threshold counts by the number of code transitions that it decides. The unit mismatch is the kit's MIM coefficient over the root of the unit's area, 0.225% at 2.09 um by 2.09 um, drawn for every unit with a fixed seed. The comparator's offset moves every transition alike, so the model takes its nominal value and the offset sigma does not enter the SNDR.

============================================= ============== ============== ==============
parameter, simulated by adc_model             tt             ss_cold        ff_hot
============================================= ============== ============== ==============
sampling gain, top-plate difference per volt  0.9643         0.9654         0.9630
sampling offset, top-plate difference         0.03 mV        0.02 mV        0.04 mV
step of weight 8 after a decision of 1        585.59 mV      588.15 mV      582.33 mV
comparator threshold, on floating plates      -0.05 mV       -0.05 mV       -0.05 mV
comparator noise, estimated from .noise       305 uV         245 uV         358 uV
sampled kT/C noise on the difference          41 uV          33 uV          49 uV
============================================= ============== ============== ==============

The same bench runs the adc_dc deck on transistors and converts the five sampled inputs with the model, without noise. With every leaf extracted the model gives the transistor code at all five inputs and three corners, so its unrounded code lies inside each transistor code's interval. On revision 16b6f18, with the drivers and the sub-array switch on their first schematics, it lay up to 0.33 LSB, 0.23 LSB and 0.27 LSB outside at tt, ss_cold and ff_hot, with the same threshold of -0.05 mV. The staircase on floating plates gives the same threshold as a staircase driven through 50 ohm, so the comparator's kickback leaves no threshold of its own on a constant residue. The converter transient of each corner takes about 169 s to 192 s of CPU time.

The SNDR is taken from a coherent record of 4096 conversions of a sine at -0.5 dBFS with 1193 cycles, with noise and one fixed-seed draw of the unit mismatch, and without a window. The INL and DNL are those of the same draw, against the line through the first and last transitions. The plots show the record's spectrum and the draw's linearity at tt, and are drawn by ``doc/plots.py`` from the adc_model run.

The check of ``signoff/albite.toml`` plants a wiring slip in the DAC to show that the mid-scale DNL row and the model see it: the driver of weight 8's last upper octet takes the level bit of weight 7's upper half (``tests/faults/msb_octet_on_weight7_level.patch``). On a copy with the slip, the sign-off's dac_dnl reads a mid-scale DNL of -32.2 LSB at three sigma at tt, and adc_model at tt gives an SNDR of 31.4 dB against 60.6 dB, an ENOB of 4.93 against 9.77, and a largest INL and DNL of 16.0 LSB and 16.0 LSB against 0.09 LSB and 0.09 LSB, while the model follows the transistor codes exactly. The model figures come from ``signoff sim signoff/albite.toml adc_model --corner tt`` on a copy of revision 2f6ee63, whose circuits this revision keeps, with the patch applied.

.. image:: model_spectrum_tt.png

.. image:: model_linearity_tt.png

Sine near Nyquist on transistors
--------------------------------

``make sine`` runs the whole converter on transistors with a coherent sine near Nyquist, outside CI. Every leaf is simulated from its extraction and the logic is co-simulated, as in adc_dc. The input is a sine of 1.146 V peak differential at 984.375 kHz, bin 63 of 128 conversions at 2 MS/s, through 50 ohm a side. Each record of 128 conversions is compared with an ideal 10-bit quantizer of the sine fitted to the converter's own codes (amplitude, phase and offset), rounded, on the same sampling instants. A record this short leaves even an ideal quantizer with harmonics between -69 and -77 dBc, so the two are compared harmonic by harmonic. Transient devices make no noise, so the comparator's estimated noise and the sampled kT/C noise of the model's table are added to the converter's error in power for the last two rows. The figures come from one run of ``make sine`` on revision 2f6ee63, whose circuits this revision keeps, which took 59 to 62 CPU minutes a corner.

========================================= ================= ================== =================
figure, converter against ideal quantizer tt                ss_cold            ff_hot
========================================= ================= ================== =================
amplitude                                 -0.51 dBFS        -0.54 dBFS         -0.47 dBFS
SNDR                                      62.0 / 62.0 dB    61.9 / 62.1 dB     62.1 / 62.5 dB
SFDR                                      72.9 / 72.2 dB    71.9 / 73.3 dB     73.7 / 71.9 dB
second harmonic                           -87.9 / -79.1 dBc -81.4 / -78.9 dBc  -77.1 dBc / none
third harmonic                            -76.6 / -78.5 dBc -79.8 / -80.1 dBc  -82.9 / -76.4 dBc
fourth harmonic                           -85.2 / -82.0 dBc -80.0 / -79.2 dBc  -81.1 dBc / none
fifth harmonic                            -82.8 / -82.2 dBc -86.9 / -92.9 dBc  -121.2 / -78.8 dBc
sixth harmonic                            -87.4 / -85.0 dBc -88.1 / -82.1 dBc  -88.4 dBc / none
seventh harmonic                          -72.9 / -74.1 dBc -77.0 / -82.6 dBc  -76.2 / -78.9 dBc
ENOB                                      10.00 / 10.01     9.98 / 10.02       10.02 / 10.09
noise added                               308 uV            247 uV             361 uV
SNDR with the noise added                 61.1 dB           61.3 dB            60.9 dB
ENOB with the noise added                 9.85              9.89               9.82
model SNDR at -0.5 dBFS, 4096 conversions 60.6 dB           60.7 dB            60.3 dB
========================================= ================= ================== =================

The converter's SNDR lies within 0.03 dB, 0.20 dB and 0.44 dB of the ideal quantizer's on the same record at tt, ss_cold and ff_hot. Where the ideal quantizer's record has no even harmonic at ff_hot the table says none, and there the converter's largest spur is the second harmonic, -77.1 dBc. With the noise added the SNDR lies 0.5 dB, 0.6 dB and 0.6 dB above the model's, whose record is longer and holds a draw of the unit mismatch. The ENOB with the noise added, 9.85 at tt, is the one that the figure of merit takes. On revision 65844bd, with the drivers and the sub-array switch on their first schematics, the same run gave 61.3 dB, 62.3 dB and 61.5 dB, and an ENOB with the noise added of 9.76 at tt.

Transfer and gain
-----------------

At tt, adc_dc converts -1.1993, -0.5993, 0.0007, 0.6007 and 1.2007 V to codes 6, 259, 512, 765 and 1018, which lie on their endpoint line. The input range of 1.215 V gives a gain error of -1.2% against plus or minus 1.2 V at tt, and -1.5% and -0.8% at ss_cold and ff_hot. The gain error follows the top-plate parasitics and the MIM corner, and inputs up to plus or minus 1.2 V convert without reaching an end code at every corner.

Inputs beyond full scale give the end codes. adc_overrange converts -1.5 V, +1.5 V and then 0.7 mV at tt, and reads 0, 1023 and 512, the last being the ideal code, so a conversion after an over-range input is not disturbed. The top plates stay between 139 mV and 1.651 V and the boosted gates reach 3.36 V in that run. The bootstrap overstress test steps its input between the pin levels of plus and minus 1.5 V at ff_hot on the extracted switch and holds every device within its rating.

.. image:: transfer.png

.. image:: conversion_tt.png

.. image:: comparator_tt.png

The plots are made by ``doc/plots.py`` from the adc_dc runs at the three corners and the comparator_delay run at tt, both with every leaf extracted, in the sign-off run of this revision.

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

Capacitor array layout
----------------------

``layout/albite_cdac_array.tcl`` draws one side's array in Magic with the kit's MIM generator and its own wiring, and ``make layout`` writes it to ``build/layout/albite_cdac_array.gds``. The units sit on a pitch of 4.13 um by 3.57 um in 64 columns of 8 rows, inside a ring of 148 dummy units whose plates are tied to vss. The pitch is set by the spacing of different bottom plates and of a MIM to another plate's metal 3. Each octet fills one column, so its eight units cancel a vertical gradient by themselves. The columns of weights 8 to 4 are interleaved across the width, and the right half mirrors the left, so a horizontal gradient cancels in every weight to first order, except for the one unit of weight 4 that sits in the centre, 17 columns from its octet. The two centre columns hold the sub-array, weights 3, 2 and 1 with the halves of each side by side, the LSB unit and the top unit of weight 4's upper half on a bottom track of its own. That unit's place at the top of its octet's column is a spare whose plates are tied to the ring's vss, and the column's top strap stops at the rung below it. The moved unit's track joins its octet's driver along the array's bottom edge, about 70 um of route that no drawn cell holds and that carries no estimate, since it lies on a driven bottom plate and not on a top plate.

Each unit's bottom plate joins its group's metal 1 track under a metal 2 sheet of its own, and every bottom-plate port leaves by the bottom edge. The top plate is a metal 4 mesh over the 62 octet columns, a strap over each column, a wire in every gap beside the top plates and a rung in every row gap, and it joins a bus 3 um above the ring. The sub-array's straps meet on the centre line and leave by the bottom edge between the bottom-plate tracks. No top-plate wire crosses another net's bottom-plate wire, and every unit cell is drawn alike, so every unit carries the same wiring to its own bottom plate and the ratios hold. The P and N arrays are meant to be placed as mirror images about the comparator's axis.

============================================================ =================
figure                                                       value
============================================================ =================
size                                                         271.4 um x 37.3 um
area                                                         10131 um2
extracted wiring capacitance, all nets                       1322 fF
wiring from each unit's top plate to its own bottom plate    0.955 fF, all within 0.005 fF
top to vss and the substrate                                 71.1 fF
sub to vss and the substrate                                 1.6 fF
top to sub                                                   0.45 fF
largest coupling from top or sub to another net's bottom     0.019 fF
============================================================ =================

The area and wiring come from ``signoff run signoff/albite_cdac_array.toml`` and the capacitances of single nets from the extraction that ``signoff extract signoff/albite_cdac_array.toml`` writes. The analog top adds estimated loads for the routes that no drawn cell holds, at 0.08 fF/um. The arrays are taken to sit above and below the comparator with their drivers and sub-array ports facing it, so the top plate crosses its array on metal 5 over its own straps to reach the comparator, the switch's drain and the join (about 100 um, 8 fF on top_p and top_n), and the sub-array leaves the array's centre between the drivers (about 30 um, 3 fF on sub_p and sub_n).

.. image:: cdac_array_layout.png

``signoff run signoff/albite_cdac_array.toml`` signs the array off (SIGNOFF PASS): no error in KLayout's DRC deck or Magic's full rules, an LVS match of its 660 capacitors and 73 ports, and the row dac_array_msb_dnl on the extraction. Its bench, dac_array, drives one array through one side's 69 drivers, with top and sub joined as after sampling. The top plate is reset to the common mode through a transmission gate, and a replica of the gate takes the same common-mode step so that the charge read gives the array's own capacitance. The bench steps the bottom plates through the states of codes 0, 511, 512 and 1023 and takes the mid-scale DNL as dac_dnl does. One side spans 511 units, so its LSB is half a unit and its spread is about 1.4 times the converter's. The sign-off holds it to 0.5 LSB at three sigma of 30 samples at tt, where it gives -0.22 and +0.31 LSB, and ``signoff sim signoff/albite_cdac_array.toml dac_array --corner CORNER`` gives -0.21 and +0.30 LSB at ss_cold and -0.22 and +0.32 LSB at ff_hot. With no mismatch the extracted array gives 0.007 LSB. The same run plants a slip in the layout script, the LSB unit's group given the level of weight 1's upper half, which LVS catches. The picture is drawn by ``doc/layout_png.py``. The extracted top plate holds 5.69 pF at tt against 5.13 pF for the schematic's 511 units, the difference being the wiring from each unit's top plate to its own bottom plate and the 71.1 fF to fixed nodes.

Sampling switch layout
----------------------

``layout/albite_bootstrap_switch.tcl`` draws one side's sampling switch in Magic with the kit's device generators and its own wiring, and ``make layout`` writes it to ``build/layout/albite_bootstrap_switch.gds``. The bootstrap capacitor sits on the left with its top plate on metal 4, and the switch device sits beside it in the middle row, so the boosted gate runs about 13 um of metal 2 to the switch's gate pads and the devices that share it. The switch's drains leave by the right edge on metal 2, the side where the DAC's top plate arrives. Every device sits in its own guard ring, and every port is labelled on metal in the top cell.

============================================== =================
figure                                         value
============================================== =================
size                                           45.7 um x 27.5 um
area                                           1256 um2
extracted wiring capacitance, all nets         125 fF
wiring capacitance on the boosted gate         10.4 fF
wiring capacitance on vout, the top plate      4.9 fF
============================================== =================

``signoff run signoff/albite_bootstrap_switch.toml`` signs the switch off (SIGNOFF PASS): no error in KLayout's DRC deck or Magic's full rules, an LVS match, and the row switch_sfdr on the extraction at every corner. Its bench, switch_sine, drives two switches, one a side, with a sine of 1.146 V peak differential (-0.4 dBFS) at 984.375 kHz, bin 63 of 128 at 2 MS/s, through 50 ohm a side. Each switch loads 496 sampling units as kit MIM capacitors with their bottom plates at the references, the drawn array's 70.8 fF to fixed nodes and 0.96 fF a unit to its own bottom plate, the 8 fF route estimate, and 50 fF for the comparator's whole input gate. These are the array's figures before a unit of weight 4 moved to the sub-array, which now samples on 495 units with 71.1 fF, 0.2% less load. sample follows the product's frame, and the held difference is read half a cycle after sample falls in 128 frames after three start-up frames. The first switch, 14/0.5 um with 0.58 pF, gave 66.5 dBc at ss_cold on its schematic, and its third harmonic was the largest spur. The crossings then found 68.9 dBc at fs_cold, fast nMOS and slow pMOS at 1.62 V and -40 C, with a 0.97 pF capacitor, so the capacitor grew to 1.35 pF and the configuration holds the row at fs_cold as a fourth corner.

================================================== ============== ============== ============== ============== =================
figure                                             tt             ss_cold        ff_hot         fs_cold        bench
================================================== ============== ============== ============== ============== =================
SFDR of the held difference, at least 70 dBc        103.6 dBc      77.7 dBc       102.0 dBc      74.0 dBc       switch_sine
largest harmonic                                    third          third          third          third          switch_sine
gate fall after sample, from vdd/2 to the source    0.80 ns        1.13 ns        0.67 ns        1.00 ns        switch_sine
boosted gate above the input, least in the record   1.664 V        1.510 V        1.812 V        1.497 V        switch_sine
================================================== ============== ============== ============== ============== =================

Every figure comes from the extraction in that sign-off run, whose bench prints them all. The same run plants a bootstrap capacitor drawn and netlisted at a quarter of its area, which LVS passes and switch_sfdr fails at 27.2 dBc at fs_cold. The bootstrap overstress test, ``tests/test_bootstrap_overstress.py``, now simulates the extraction. The picture is drawn by ``doc/layout_png.py``.

.. image:: bootstrap_switch_layout.png

Bottom-plate driver layout
--------------------------

``layout/albite_driver.tcl`` draws one driver in Magic with the kit's device generators and its own wiring, and ``make layout`` writes it to ``build/layout/albite_driver.gds``. The cell is one column of the array wide, so a row of drivers lines the array's bottom edge with each output under its own bottom-plate track. The output stage takes the left half and the input inverter the right, with both pMOS in one n-well across the top. out leaves the top edge on metal 1, toward the array, and in leaves the bottom edge on metal 2. vrefp, vdd and vrefn cross the cell as metal 2 rails and vss as a metal 1 rail along the bottom, so that neighbouring drivers join their supplies by abutment.

============================================== =================
figure                                         value
============================================== =================
size                                           4.13 um x 5.30 um
area                                           21.9 um2
extracted wiring capacitance, all nets         7.4 fF
============================================== =================

``signoff run signoff/albite_driver.toml`` signs the driver off (SIGNOFF PASS): no error in KLayout's DRC deck or Magic's full rules, an LVS match of its four devices and six ports, and the row driver_settle on the extraction at every corner. Its bench, driver_settle, drives one driver from an inverter sized like the output stage of ``sky130_fd_sc_hd__dfrtp_2``, the smallest register whose load limit in the flow's slow Liberty covers a level port, through the 107.5 fF of wire that the port runs across the DAC. It loads the driver with one octet, eight kit MIM units with their top plates at vcm and the bottom-plate strip of bottom16_2 from the array's extraction, 7.65 fF to the top plate and 13.93 fF to fixed nodes. Settling runs from the input's vdd/2 crossing until out stays within 1 mV of the reference that it switches to.

=================================================== ============== ============== ============== =================
figure                                              tt             ss_cold        ff_hot         bench
=================================================== ============== ============== ============== =================
settling of one octet to 1 mV, at most 3 ns          1.34 ns        2.02 ns        0.98 ns        driver_settle
settling of the falling edge                        1.22 ns        1.96 ns        0.86 ns        driver_settle
charge from vrefp on a rising edge                  133.8 fC       153.4 fC       116.9 fC       driver_settle
charge that the octet takes on that edge            122.2 fC       142.6 fC       104.5 fC       driver_settle
input load, charge over the input step per volt     4.07 fF        3.73 fF        4.35 fF        driver_settle
=================================================== ============== ============== ============== =================

Every figure comes from the extraction in that sign-off run. The charge from vrefp beyond the octet's is the output's own junctions and wiring and the shoot-through of the output stage, about 9% of the octet's. The logic's constraints take the input load at tt, 4.1 fF. The same run plants the output pMOS drawn and netlisted with the input pMOS's 0.35 um channel, which LVS passes and driver_settle fails at 3.33 ns at tt and 4.49 ns at ss_cold. The picture is drawn by ``doc/layout_png.py``.

.. image:: driver_layout.png

Sub-array switch layout
-----------------------

``layout/albite_subarray_switch.tcl`` draws the sub-array switch in Magic with the kit's device generators and its own wiring, and ``make layout`` writes it to ``build/layout/albite_subarray_switch.gds``. The two joins, P side and N side, are drawn alike and mirrored about the short between the sub-arrays, which sits between them, and the non-overlapping generator runs in one row beside them. A vss strip on each side of the switch row screens the plates from the generator, and the four gate tracks run on past the N side, so that both sides sit under the same metal. Every port and the gate nets short, short_b, join and join_b are labelled on metal in the top cell.

============================================== =================
figure                                         value
============================================== =================
size                                           30.30 um x 10.20 um
area                                           309 um2
extracted wiring capacitance, all nets         59.1 fF
top_p and top_n, each                          2.11 fF
sub_p and sub_n, each                          2.72 fF
============================================== =================

The capacitances of single nets come from the extraction that ``signoff extract signoff/albite_subarray_switch.toml`` writes, and 0.95 fF of each lies between a top plate and its own sub-array across the open join. ``signoff run signoff/albite_subarray_switch.toml`` signs the switch off (SIGNOFF PASS): no error in KLayout's DRC deck or Magic's full rules, an LVS match of its 36 devices and seven ports, and the row subarray_nonoverlap on the extraction at every corner. Its bench, subarray_switch, drives sample from an inverter sized like ``sky130_fd_sc_hd__inv_2`` and loads each side's plates with 496 and 16 kit MIM units and the drawn array's parasitics, with a differential charge on the plates. A device turns on or off where its gate crosses vcm plus the nMOS threshold or vcm less the pMOS threshold, both read from replica devices at an operating point at the bench's corner. At ss_cold the low-threshold nMOS never reaches its turn-on level near vcm, so the pMOS alone sets the gaps there.

=================================================== ============== ============== ============== =================
figure                                              tt             ss_cold        ff_hot         bench
=================================================== ============== ============== ============== =================
break-before-make, smaller edge, at least 0.5 ns     2.63 ns        3.93 ns        2.07 ns        subarray_switch
short off to join on, after sample falls            2.63 ns        3.93 ns        2.07 ns        subarray_switch
join off to short on, after sample rises            2.76 ns        4.06 ns        2.17 ns        subarray_switch
join on after sample's vdd/2 fall                   3.05 ns        4.50 ns        2.40 ns        subarray_switch
top plates' difference kept over a cycle            0.966          0.966          0.965          subarray_switch
=================================================== ============== ============== ============== =================

Every figure comes from the extraction in that sign-off run. The difference kept is what charge sharing with the sub-arrays leaves. The same run plants the join's stack taking the short's first tap in place of its delayed one, in the schematic and the layout script alike, which subarray_nonoverlap fails at 0.28 ns at tt and 0.18 ns at ff_hot. The picture is drawn by ``doc/layout_png.py``.

.. image:: subarray_switch_layout.png

Power
-----

The analog blocks draw no static current, so their current follows the rate. At 2 MS/s and tt they draw 40.0 uA from vdd, vrefp and vrefn together, each source's mean current counted by its magnitude (adc_dc). At 250 kS/s they draw 4.44 uA, taken by adc_rate over the 4 us from the first idle frame to the end of the conversion at 250 kS/s. The logic's current comes from the flow's power report at tt with the activity of real conversions at each speed (logic_flow). It includes the charging of its real output loads, the driver inputs and the wiring across the DAC, which the co-simulated logic of the converter benches does not draw from any source.

=============================== ============ ============ ============ ============ ============================================
source                          2 MS/s       2 MS/s       250 kS/s     250 kS/s     runs
                                current      power        current      power
=============================== ============ ============ ============ ============ ============================================
vdd, analog blocks              10.7 uA      19.2 uW      1.34 uA      2.4 uW       adc_dc and adc_rate at tt, extracted
vrefp                           14.7 uA      22.0 uW      1.55 uA      2.3 uW       adc_dc and adc_rate at tt, extracted
vrefn, returned                 14.7 uA                   1.55 uA                   adc_dc and adc_rate at tt, extracted
vdd, logic                      43.3 uA      77.9 uW      15.5 uA      27.9 uW      logic_flow, power report at tt
total                           83.3 uA      119.2 uW     19.9 uA      32.6 uW
=============================== ============ ============ ============ ============ ============================================

The charge that vrefn takes back is not credited, since a reference buffer cannot return it, so the power counts what vdd and vrefp deliver. The Walden figure of merit is the power over 2 to the ENOB times the sample rate. It takes the ENOB of the transistor sine near Nyquist at tt with the comparator's noise added, 9.85 (``make sine``), which holds at both speeds because the codes do not move with the speed (adc_rate).

=============================== ============== ==============
figure of merit                 2 MS/s         250 kS/s
=============================== ============== ==============
whole converter                 64 fJ          141 fJ
analog blocks alone             22 fJ          20 fJ
=============================== ============== ==============

The logic takes about 65% of the power at 2 MS/s and 86% at 250 kS/s. At 2 MS/s part of its 78 uW charges the output loads, whose driver inputs fell from 6.4 fF to 4.1 fF each when the drivers were resized, and at 250 kS/s most of its 28 uW goes to the step counter and ``valid``, which take every cycle, with their clock buffer and the first clock gate. The logic misses its design targets of 40 uA at 2 MS/s and 12 uA at 250 kS/s, as listed below. The reference current at 2 MS/s is 14.7 uA against 10.8 uA with the schematic array, because the drawn bottom plates carry 413 fF a side to fixed nodes and every unit about 0.96 fF of wiring to its own bottom plate, and because the drivers' output stage grew to settle an octet within 3 ns, so the analog blocks miss their design target of 35 uA at tt. At 250 kS/s the analog blocks draw 4.44 uA to 4.63 uA at every corner, since their idle current is at most 0.25 uA.

Idle current
------------

Through the idle frames of the slower speed nothing switches, and the analog blocks draw only leakage, held to 1 uA at every corner by the idle_current row. leaf_idle runs each leaf kind alone on supplies of its own in that state, sample high after 100 ns low, enable and the clock low, every bottom plate at its sampling level and an input of 1.2 V near full scale, and takes each supply's mean current over the second microsecond. The leaf_idle_current row holds the leaves' sum to 1 uA as well. The same bench steps each sample input from 0 to vdd in 100 ps and reads the charge that it draws, which gives the logic's load on the sample port.

=============================================== ============== ============== ============== =================
figure                                          tt             ss_cold        ff_hot         bench
=============================================== ============== ============== ============== =================
comparator, clock and enable low                1.21 nA        0.04 nA        242.9 nA       leaf_idle
two sampling switches, tracking                 0.12 nA        0.11 nA        0.06 nA        leaf_idle
two DAC sides with their 138 drivers            0.79 nA        0.63 nA        1.99 nA        leaf_idle
sub-array switch, sample high                   0.42 nA        0.08 nA        0.05 nA        leaf_idle
all leaves, at most 1 uA                        2.54 nA        0.86 nA        245.0 nA       leaf_idle
converter, idle frames 2 to 6, at most 1 uA     3.7 nA         2.1 nA         243.6 nA       adc_rate
sample load of one sampling switch              18.1 fF        16.9 fF        19.2 fF        leaf_idle
sample load of the sub-array switch             8.9 fF         8.5 fF         9.0 fF         leaf_idle
=============================================== ============== ============== ============== =================

Every figure comes from the sign-off run with every leaf extracted. At ff_hot the comparator is the next leak, about 243 nA, and the converter's idle current follows it. Before the drivers were resized their input pMOS leaked about 140 nA each at ff_hot with the input high, leaf_idle gave 9.56 uA for the drivers, and adc_rate's record showed 9.85 uA from vdd through the idle frames, as R26 of the design review records.

Logic implementation
--------------------

The stock OpenROAD flow places and routes the logic on sky130hd with the kit's slow and fast Liberty, a derate of 5% and the real loads of its outputs. The clock network is built before clock tree synthesis, with the gates' inverter on the clock pin and one small buffer for the free-clock registers, so that no tree of buffers delays the outputs to the analog top. The timing covers each gate's enable through the clock gating checks of the kit's Liberty. The run of logic_flow prints these figures.

================================================== ============= =============
figure                                             slow corner   fast corner
================================================== ============= =============
worst setup slack                                  0.086 ns      2.072 ns
worst hold slack                                   0.558 ns      0.183 ns
latest output to the analog top, after the edge    2.914 ns      0.928 ns
================================================== ============= =============

The detailed router leaves no violation. The block holds 309 cells in a core of 6350 um2. The slow corner is the kit's ss Liberty at 1.60 V and -40 C and the fast corner its ff Liberty at 1.95 V and -40 C, each timed alone with the matching extraction rules. The outputs to the analog top arrive within the 3 ns that the DAC's settling budget allows at both corners, with two clock gates between the clock pin and the latest of them.

Power-up
--------

adc_dc starts every corner from unpowered supplies, which ramp to their values in 100 ns. The logic is reset while the supplies settle and then holds ``sample`` low for two cycles so that the bootstrap capacitors charge before the first track. The first conversion after reset is valid. While the supply ramps in 20 ns, as in the bootstrap overstress test, the source junction of the bootstrap switch's top-side pMOS conducts into its own well by 0.98 V on the extraction at ff_hot, and by more at tt and ss_cold, because the boosted node and that well can charge only through it until the device turns on, and the device turns on later at those corners. It lasts only while the supplies ramp and is listed in ``signoff/pending``.

Open items
----------

Every row of the specification is met, the stretch row of 58 dB SNDR on the model included. These design targets and one condition during power-up stay open, and ``signoff/pending`` lists them.

- The comparator's decision time misses its design target of 1.5 ns at ss_cold (1.77 ns) and ff_hot (1.52 ns), against the specification's 3 ns limit, which it meets.
- The logic draws 43.3 uA at 2 MS/s and 15.5 uA at 250 kS/s against design targets of 40 uA and 12 uA.
- While the supply ramps, the source junction of the bootstrap switch's top-side pMOS is forward-biased by 0.98 V at ff_hot, and by more at tt and ss_cold.
- One array's mid-scale DNL on its own bench reaches -0.22 and +0.31 LSB at three sigma, against a design target of 0.25 LSB, with the limit of 0.5 LSB met. What remains after equal wiring is the kit's MIM mismatch at the 2.09 um unit.
- The analog blocks draw 40.0 uA at 2 MS/s and tt against a design target of 35 uA, because of the drawn bottom plates' wiring and the drivers' output stage.
