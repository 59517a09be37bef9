# albite

albite is a 10-bit, 2 MS/s fully differential SAR ADC for SKY130 microcontrollers, running from 1.62 to 1.98 V between -40 and 85 C. The input is sampled on the top plates of two binary capacitive DACs of 512 MIM units each by bootstrapped nMOS switches. A double-tail dynamic comparator compares the two top plates once per cycle of a 32 MHz clock, and synchronous SystemVerilog logic switches the split-half bottom plates between the 0.3 V and 1.5 V references through inverter drivers. Full scale is plus or minus 1.2 V differential about a 0.9 V common mode, and one LSB is 2.34 mV.

The comparator is the double-tail circuit with cross-coupled pMOS control transistors. As the first stage integrates, the control pMOS pull the losing node back to vdd, so the difference between fn and fp grows by regeneration instead of input gm alone. nMOS switches under the input pair cut the static path that the control pMOS would otherwise open. An SR latch holds each decision through reset.

Each DAC keeps weights 3 to 1, its LSB unit and its dummy on a sub-array whose top plate samples no input. The sub-arrays are shorted together while tracking and joined to the main top plates after the sampling switches open, so the input is sampled on 496 units plus the parasitics while all 512 units switch. This recovers the part of the full scale that the top-plate parasitics would otherwise take away.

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

Every figure below comes from the schematic, with junction areas and estimated wire loads, simulated in ngspice with the kit's models. None is extracted yet, because the comparator has no layout. Each was printed by the bench named, in the run of `signoff run signoff/albite.toml` that `bash .ci/run` makes, and `signoff sim signoff/albite.toml BENCH --corner CORNER` gives the same figure for one bench and corner. ss_cold is the slow corner at 1.62 V and -40 C, and ff_hot the fast corner at 1.98 V and 85 C.

| figure | specification | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| comparator decision time at 1 mV, worse sign | 3 ns max, extracted | 1.29 ns | 1.29 ns | 1.47 ns | comparator_delay |
| losing node recovery before the clock falls | | 0.86 V | 0.84 V | 0.81 V | comparator_delay |
| comparator input-referred noise, estimated from .noise | 500 uV max, extracted | 300 uV | 247 uV | 342 uV | comparator_noise |
| comparator offset sigma, 30 samples | 8 mV max | 2.38 mV | | | comparator_offset |
| comparator energy per decision | 1 pJ max at tt, extracted | 0.70 pJ | 0.38 pJ | 1.20 pJ | comparator_energy |
| DAC mid-scale DNL, 3 sigma of 30 samples | 0.5 LSB max | -0.19 / +0.16 LSB | | | dac_dnl |
| input range, half the span between the end transitions | 1.2 V min | 1.226 V | 1.228 V | 1.223 V | dac_dnl |
| largest DAC half settled to 1/4 LSB | 12 ns max | 2.0 ns | 4.0 ns | 1.4 ns | dac_dnl |
| five DC codes against their endpoint line | 1 LSB at tt, 2 LSB | 0.75 LSB | 0.50 LSB | 0.50 LSB | adc_dc |
| current from vdd, vrefp and vrefn, transistor blocks | 180 uA max at tt | 30.3 uA | 32.3 uA | 40.3 uA | adc_dc |
| model codes against transistor codes | 1 LSB | not built | | | adc_model |
| SNDR of the model (stretch) | 58 dB min | not built | | | adc_model |

At tt the five inputs of -1.1993, -0.5993, 0.0007, 0.6007 and 1.2007 V convert to codes 10, 261, 512, 763 and 1013. The 0.75 LSB at tt is the truncation of the five codes against their endpoint line, and the steps between the codes differ by one code at most. The logic's own current is not in the transistor figure, because the logic is co-simulated. The datasheet in `doc/datasheet.rst` gives the gain error and the conditions of each figure.

## Requirements

The project needs `signoff`, the sign-off command that judges every row of the specification (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which is printed by every check run. It also needs ngspice 45 with XSPICE and `vlnggen`, Verilator, xschem, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest. `doc/plots.py`, which draws the datasheet's plots from the bench runs, also needs matplotlib.

## Use

Two commands each do the whole set-up on a fresh machine. The first builds everything, runs the converter at the typical corner and prints its five codes. The second is the full check that CI runs: it builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the tests.

```
bash .ci/run converter
bash .ci/run
```

## Layout

| folder | contents |
|---|---|
| cells | xschem leaf cells: comparator, bootstrapped switch, bottom-plate driver, sub-array switch |
| spice | the DAC, written by `albite_cdac.py` beside it, and the analog top |
| rtl | the SAR logic and its co-simulation wrapper |
| benches | ngspice decks of the specification's rows and their measurement scripts |
| model | measurement code shared by the tests |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the project's own measurements, with their inputs in `tests/cases` |
| doc | datasheet, logic reference, design review and design notes |
