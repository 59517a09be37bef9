# albite

albite is a 10-bit, 2 MS/s fully differential SAR ADC for SKY130 microcontrollers, running from 1.62 to 1.98 V between -40 and 85 C. The input is sampled on the top plates of two binary capacitive DACs of 512 MIM units each by bootstrapped nMOS switches. A double-tail dynamic comparator compares the two top plates once per cycle of a 32 MHz clock, and synchronous SystemVerilog logic switches the split-half bottom plates between the 0.3 V and 1.5 V references through inverter drivers. Full scale is plus or minus 1.2 V differential about a 0.9 V common mode, and one LSB is 2.34 mV. With the `slow` pin high the converter runs at 250 kS/s from the same clock: each conversion is followed by seven idle frames in which the input is tracked, the comparator is not clocked and the logic's clock is gated off, so the converter draws a quarter of its current at 2 MS/s.

The comparator is the double-tail circuit with cross-coupled pMOS control transistors. As the first stage integrates, the control pMOS pull the losing node back to vdd, so the difference between fn and fp grows by regeneration instead of input gm alone. nMOS switches under the input pair cut the static path that the control pMOS would otherwise open. An SR latch holds each decision through reset. The comparator is drawn in Magic by one script, with its input pair as a common-centroid cross-quad, and every bench simulates its extraction. The sampling switch is a bootstrapped 28/0.5 um 5 V nMOS with a 1.35 pF capacitor, sized by a bench of its own for an SFDR of at least 70 dBc with a full-scale sine near Nyquist, and drawn by one script too. Each bottom-plate driver is an inverter from vdd into an inverter between the references, one array column wide, with channels long enough that the 138 drivers leak a few nanoamperes at the fast hot corner, and the sub-array switch with its non-overlapping generator is drawn beside them.

Each DAC keeps weights 3, 2 and 1, its LSB unit and one unit of weight 4 (16 units) on a sub-array whose top plate samples no input. The sub-arrays are shorted together while tracking and joined to the main top plates after the sampling switches open, so the input is sampled on 495 units plus the parasitics while all 511 units switch. This recovers the part of the full scale that the top-plate parasitics would otherwise take away, and leaves about two LSB beyond 1.2 V for the comparator's offset. Each side's capacitor array is drawn in Magic by one script, one octet a column with the largest weights interleaved across the width and the sub-array in the centre columns, and every unit carries the same wiring to its own bottom plate.

```
 vinp ──[ bootstrap switch ]──┬── top_p ───────────► inp ┌──────────────┐
                              │   sub_p ─┐               │ comparator   │
            level_p ──► [ DAC P and drivers ]             │ and SR latch ├── q ──► [ SAR logic ] ──► data[9:0], valid
                                [ sub-array switch ]      │              │              │
            level_n ──► [ DAC N and drivers ]             └──────▲───────┘              ├──► sample, to both switches
                              │   sub_n ─┘                  clk, enable                 │    and the sub-array switch
 vinn ──[ bootstrap switch ]──┴── top_n ───────────► inn                                ├──► enable
                                                                                        └──► level_p[16:0], level_n[16:0]
```

## Results

Every leaf is drawn, the comparator, the capacitor array, the sampling switch, the bottom-plate driver and the sub-array switch, and every bench simulates their extracted layouts (capacitance only). The analog top carries estimated loads for the routes that no drawn cell holds. A converter figure marked extracted comes from a run of dac_dnl, adc_dc, adc_overrange, adc_rate, adc_model or leaf_idle with all five leaves extracted. Every figure was printed by the bench named, in a run of `signoff run signoff/albite.toml` (or the configuration in `signoff/` of the block that holds the bench, for dac_array, switch_sine, driver_settle and subarray_switch) on this revision, the run that `bash .ci/run` makes, and `signoff sim signoff/albite.toml BENCH --corner CORNER` gives the same figure for one bench and corner. The two rows of the sine near Nyquist come from one run of `make sine` on revision 2f6ee63, which has the same circuits. ss_cold is the slow corner at 1.62 V and -40 C, and ff_hot the fast corner at 1.98 V and 85 C.

| figure | specification | tt | ss_cold | ff_hot | source | bench |
|---|---|---|---|---|---|---|
| comparator decision time at 1 mV, worse sign | 3 ns max | 1.40 ns | 1.77 ns | 1.52 ns | extracted | comparator_delay |
| losing node recovery before the clock falls | | 0.89 V | 0.84 V | 0.88 V | extracted | comparator_delay |
| comparator input-referred noise, estimated from .noise | 500 uV max | 305 uV | 245 uV | 358 uV | extracted | comparator_noise |
| comparator offset sigma, 30 samples | 8 mV max | 2.29 mV | | | extracted | comparator_offset |
| comparator energy per decision | 1 pJ max at tt | 0.77 pJ | | | extracted | comparator_energy |
| driver settling of one octet to 1 mV, worse edge | 3 ns max | 1.34 ns | 2.02 ns | 0.98 ns | extracted | driver_settle |
| sub-array switch break-before-make, smaller edge | 0.5 ns min | 2.63 ns | 3.93 ns | 2.07 ns | extracted | subarray_switch |
| DAC mid-scale DNL, 3 sigma of 30 samples | 0.5 LSB max | -0.21 / +0.21 LSB | | | extracted | dac_dnl |
| one array's mid-scale DNL alone, 3 sigma of 30 samples | 0.5 LSB max | -0.22 / +0.31 LSB | | | extracted | dac_array |
| input range, half the span between the end transitions | 1.207 to 1.220 V | 1.215 V | 1.219 V | 1.210 V | extracted | dac_dnl |
| largest DAC half settled to 1/4 LSB | 12 ns max | 1.9 ns | 3.6 ns | 0.9 ns | extracted | dac_dnl |
| five DC codes against their endpoint line | 1 LSB at tt, 2 LSB | 0.00 LSB | 0.00 LSB | 0.00 LSB | extracted | adc_dc |
| current from vdd, vrefp and vrefn, transistor blocks | 180 uA max at tt | 40.0 uA | 42.1 uA | 39.5 uA | extracted | adc_dc |
| -1.5 V, +1.5 V and then 0.7 mV converted | 0, 1023, 512 | 0, 1023, 512 | | | extracted | adc_overrange |
| model codes against transistor codes, five inputs | 1 LSB max | 0 LSB | 0 LSB | 0 LSB | model | adc_model |
| model's unrounded code outside the transistor code | 0.5 LSB max | 0.00 LSB | 0.00 LSB | 0.00 LSB | model | adc_model |
| SNDR at -0.5 dBFS (stretch) | 58 dB min | 60.6 dB | 60.7 dB | 60.3 dB | model | adc_model |
| ENOB, largest INL and DNL of one mismatch draw | | 9.77, 0.09 LSB, 0.09 LSB | 9.79, 0.07 LSB, 0.07 LSB | 9.72, 0.05 LSB, 0.04 LSB | model | adc_model |
| SNDR of a sine at 984 kHz near Nyquist, 128 conversions, against an ideal quantizer on the same record | | 62.0 / 62.0 dB | 61.9 / 62.1 dB | 62.1 / 62.5 dB | extracted | make sine, outside CI |
| the same with the comparator's estimated noise added, and its ENOB | | 61.1 dB, 9.85 | 61.3 dB, 9.89 | 60.9 dB, 9.82 | extracted | make sine, outside CI |
| SFDR of the sampling switches alone, same sine (fs_cold 74.0 dBc) | 70 dBc min | 103.6 dBc | 77.7 dBc | 102.0 dBc | extracted | switch_sine |
| codes of 1.2007 V at 2 MS/s, at 250 kS/s after seven idle frames and at 2 MS/s again, largest minus smallest | 1 LSB max | 0 LSB (1018 each) | 0 LSB (1016 each) | 0 LSB (1020 each) | extracted | adc_rate |
| switch gate droop over the 118-cycle tracking phase | | 1.43 mV | 1.00 mV | 2.44 mV | extracted | adc_rate |
| current from vdd, vrefp and vrefn at 250 kS/s, transistor blocks | 5 uA max at tt, design target | 4.44 uA | 4.60 uA | 4.63 uA | extracted | adc_rate |
| idle current of the analog blocks, idle frames 2 to 6 | 1 uA max | 0.004 uA | 0.002 uA | 0.244 uA | extracted | adc_rate |
| the leaves alone in the idle state, added | 1 uA max | 2.5 nA | 0.9 nA | 245 nA | extracted | leaf_idle |
| failed checks of the self-checking logic bench, 1109 conversions at both speeds | 0 | 0 | | | RTL | logic_bench |
| logic outputs unknown after reset in Icarus | 0 | 0 | | | RTL | logic_reset |
| router violations, setup and hold slack at the slow and fast corners | 0, 0 ns min | 0; 0.086, 0.558, 2.072, 0.183 ns | | | routed logic | logic_flow |
| logic current at 2 MS/s and at 250 kS/s | 40 and 12 uA max, design targets | 43.3 and 15.5 uA | | | routed logic | logic_flow |

The decision time meets its 3 ns limit at every corner but misses the design target of 1.5 ns at ss_cold and ff_hot, one array's mid-scale DNL on its own bench meets its 0.5 LSB limit but misses the design target of 0.25 LSB at three sigma, the analog blocks' 40.0 uA misses its design target of 35 uA, and the logic's 43.3 uA at 2 MS/s and 15.5 uA at 250 kS/s miss their design targets of 40 uA and 12 uA, as `signoff/pending` records. The model rows come from the Python model in `model/`, whose sampling gain, weight steps, comparator offset and noise adc_model simulates at each corner before it compares the model with a transistor run of the converter. The logic's figures come from its RTL in Icarus and from the stock OpenROAD flow on sky130hd, whose slow and fast corners are the kit's Liberty at 1.60 V and 1.95 V with a 5% derate. At tt the five inputs of -1.1993, -0.5993, 0.0007, 0.6007 and 1.2007 V convert to codes 6, 259, 512, 765 and 1018, which lie on their endpoint line. The logic's own current is not in the transistor figure, because the logic is co-simulated, and comes from the flow's power report instead. With the logic the converter draws 83.3 uA at 2 MS/s and 19.9 uA at 250 kS/s at tt. Counting the power that vdd and vrefp deliver, 119.2 uW and 32.6 uW, the Walden figure of merit at the ENOB of the transistor sine near Nyquist with the noise added (9.85) is 64 fJ and 141 fJ per conversion step. The 1.207 V floor of the input range, the code spread across speeds, the current at 250 kS/s, the idle currents, the driver's settling, the sub-array switch's non-overlap and the two logic currents are limits of the project's own, set by its plan and design review, and the current at 250 kS/s and the logic currents are design targets.

The comparator's layout is 15.3 um by 32.5 um (497 um2) and carries 87 fF of extracted wiring capacitance over all its nets, as `signoff run signoff/albite_comparator.toml` prints. That run signs the comparator off (SIGNOFF PASS) on DRC in KLayout's deck and Magic's full rules, LVS, and the decision time on the extraction at every corner, and it plants two faults that must be caught. The capacitor array's layout is 271.4 um by 37.3 um (10131 um2) a side and carries 1322 fF of extracted wiring capacitance, 71.1 fF of it from the top plate to fixed nodes, as `signoff run signoff/albite_cdac_array.toml` and `signoff extract` print. That run signs the array off (SIGNOFF PASS) on DRC in both decks, LVS and the array's own mid-scale DNL on the extraction, and plants a layout slip that LVS must catch. The sampling switch's layout is 45.7 um by 27.5 um (1256 um2) and carries 125 fF of extracted wiring capacitance, 4.9 fF of it on the drain that meets the top plate. `signoff run signoff/albite_bootstrap_switch.toml` signs it off (SIGNOFF PASS) on DRC in both decks, LVS and switch_sfdr on the extraction at tt, ss_cold, ff_hot and the fs_cold crossing, and plants a bootstrap capacitor drawn at a quarter of its area, which switch_sfdr must catch. The driver's layout is 4.13 um by 5.30 um (21.9 um2), one array column wide, with 7.4 fF of extracted wiring, and `signoff run signoff/albite_driver.toml` signs it off (SIGNOFF PASS) on DRC in both decks, LVS and driver_settle on the extraction at every corner, with an output pMOS drawn at the input pMOS's channel length that driver_settle must catch. The sub-array switch's layout is 30.30 um by 10.20 um (309 um2) with 59.1 fF of extracted wiring, and `signoff run signoff/albite_subarray_switch.toml` signs it off (SIGNOFF PASS) on DRC in both decks, LVS and subarray_nonoverlap on the extraction at every corner, with a join that takes the short's first tap, which subarray_nonoverlap must catch. `signoff run signoff/albite.toml` also plants two faults: a driver of a weight-8 octet that takes the level bit of weight 7, which the DAC's mid-scale DNL row catches, and two weights switched in the wrong order in the logic, which the logic bench catches. The datasheet in `doc/datasheet.rst` gives the conditions of each figure, and `doc/crossings.rst` the runs at the crossings of the specification's ranges.

## Requirements

The project needs `signoff`, the sign-off command that judges every row of the specification (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which is printed by every check run. signoff/albite_comparator.toml, signoff/albite_cdac_array.toml, signoff/albite_bootstrap_switch.toml, signoff/albite_driver.toml and signoff/albite_subarray_switch.toml give SIGNOFF PASS on this revision. signoff/albite.toml gives SIGNOFF OPEN, because its two logic current rows miss their design targets and are listed. The check fails on any other verdict, and on SIGNOFF OPEN where a listed row of that configuration is not a design target. The other rows left in `signoff/pending` are design targets and a power-up condition, which no row of the specification judges. It also needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, xschem, Magic, the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, GNU make and Python 3 with NumPy and pytest. `doc/plots.py`, which draws the datasheet's plots from the bench runs, also needs matplotlib, and `doc/layout_png.py`, which draws the layout's picture, needs KLayout's Python module.

## Use

Two commands each do the whole set-up on a fresh machine. The first builds everything, runs the converter at the typical corner and prints its five codes. The second is the full check that CI runs: it builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the tests.

```
bash .ci/run converter
bash .ci/run
```

`make layout` writes the layouts of the comparator, the capacitor array, the sampling switch, the driver and the sub-array switch to `build/layout/`. Two targets run outside CI. `make sine` runs the whole converter on transistors with a full-scale sine near Nyquist at tt, ss_cold and ff_hot in parallel, about an hour on three cores, and prints each corner's figures beside those of an ideal quantizer on the same record. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes `doc/crossings.rst` with what signoff printed.

## Folders

| folder | contents |
|---|---|
| cells | xschem leaf cells: comparator, bootstrapped switch, bottom-plate driver, sub-array switch |
| spice | the capacitor array and the DAC with its drivers, written by `albite_cdac.py` beside them, and the analog top |
| rtl | the SAR logic and its co-simulation wrapper |
| tb | the logic's self-checking bench and its reset test |
| flow | the OpenROAD flow configuration, constraints and run script of the logic |
| model | the Python model of the converter |
| benches | ngspice decks of the specification's rows and their measurement scripts |
| layout | the Magic scripts that draw the comparator, the capacitor array, the sampling switch, the driver and the sub-array switch |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the project's own measurements, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| doc | datasheet, logic reference, design review and design notes |
