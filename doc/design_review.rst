Design review
=============

The plan was reviewed before design work by reading and hand calculation, with concrete cases worked through it. Findings R1 to R11 come from that review and S1 and S2 from a second reading of the plan. R12 to R15 and the repairs C1 to C6 come from the review of the first circuit, after every block had been simulated on its schematic. L1 is a change to the plan's comparator layout, made while drawing it. R16 to R20 and R24 and R25 come from the review of the plan for the second speed and the drawn array, R21 to R23 from the review of the switch's redesign, R26 to R28 from the review of the second speed, and C7 is a repair of the comparator's offset benches. C8 to C10 are repairs made while the capacitor array was drawn. Rows whose fix is not built yet say so, and ``signoff/pending`` lists the blocks that they wait for. Each row gives the failing case, its severity, the fix in the design or the reason for none, and the test or run in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A model built from offset, noise and DNL alone steps in 2.344 mV. With top-plate parasitics at 4% of the array, inputs at -1.0993 V and +1.1007 V read 24 and 1000 on transistors and 42 and 981 in the model, and the MIM corner moves the ratio from 3.3% to 4.9%.
     - The model bench simulates the DAC's step weights with their attenuation and the comparator's nominal offset at its own corner and takes both.
     - adc_model at every corner, which simulates the sampling gain and each weight's step in both directions, and the comparator's nominal offset, and holds the model's codes for the five DC inputs to the transistor codes in the model_agreement row.
   * - R2
     - medium
     - A perfect converter reads up to 0.75 LSB against the endpoint line from the truncation of its five codes alone, so a 0.5 LSB INL bow fails the 1 LSB typical row.
     - The row is kept, and the converter's own INL is held to 0.25 LSB. Each input carries a 0.7 mV offset so that no residue is exactly zero.
     - adc_dc_typical and adc_dc. The full-code INL and DNL come from the model in adc_model.
   * - R3
     - medium
     - ``.noise`` referred to the source behind 50 ohm and the 5.12 pF load puts a pole at 622 MHz inside the 1.25 GHz noise band, so a true 330 uV reads 505 uV.
     - The output density is divided by the gain from v(inp) - v(inn) itself and integrated over 1/(2 t_int).
     - comparator_noise at every corner, and ``tests/test_comparator_noise.py`` with a known white density behind a gain pole.
   * - R4
     - medium
     - At 1.98 V the boosted gate reaches about 3.07 V over the drain on a full-scale step and up to 3.4 V on a first track from 0 V, and the gate pull-down's cascode sees about 2.2 V.
     - Every device that can exceed 1.98 V between two terminals in any phase is a g5v0d10v5 device. The overstress run also showed Miller overshoot of a few millivolts on the switch's internal inverter at 1.98 V, so that inverter and the two devices it drives are 5 V devices too.
     - ``tests/test_bootstrap_overstress.py`` at ff_hot, which fails if a 1.8 V device exceeds 1.98 V or a 5 V device exceeds 5.5 V between any two terminals, and since C2 also if a junction is forward-biased by more than 0.3 V.
   * - R5
     - medium
     - At ss_cold and 1.62 V with standard-threshold devices the switches under the input pair pinch off before the control pMOS conduct, so the control pair never acts.
     - Control pMOS are pfet_01v8_lvt and the switches nfet_01v8_lvt.
     - comparator_delay at every corner prints recovery_v, how far the losing node returns toward vdd before the clock falls.
   * - R6
     - medium
     - Inputs between 1.155 V and 1.2 V read as end codes, because the DAC reaches only Ct/(Ct + Cp) of the span that the input sampled on the whole top plate.
     - The plan held the parasitics to 3% and listed the shortfall. The design now takes the fix of S1, which recovers the band.
     - input_range row (at least 1.2 V) from dac_dnl at every corner, and adc_dc across plus and minus 1.2 V.
   * - R7
     - medium
     - An 8/0.3 um input pair and 0.42/0.15 um control pMOS give 3.8 mV and 6.1 mV of offset, 7.2 mV in all against the 8 mV row.
     - Input pair 12/0.5 um (6 um²) and control pMOS 4/0.5 um (2 um²), for a budget of 2.5, 2.5 and 1 mV.
     - comparator_offset_sigma, 30 fixed-seed samples.
   * - R8
     - medium
     - About 51 registers at 32 MHz draw about 42 uA, more than any analog block and absent from the transistor figure, and would keep drawing it in the lower-power mode.
     - A logic line in the current budget, the flow's power report in the datasheet, and a gated logic clock for the lower-power speed.
     - logic_flow prints the logic's mean current at each speed from the flow's power report at tt with the real output loads, 43.3 uA at 2 MS/s and 15.5 uA at 250 kS/s with the clock gated, and the datasheet adds it to the analog current. Both miss their design targets of R18, which ``signoff/pending`` lists.
   * - R9
     - medium
     - adc_dc and adc_model each run the whole converter at three corners, and a planted fault on a converter row would add three more runs.
     - Each converter transient stays within 10 CPU minutes, faults aim at short benches, and the offset staircase has 121 decisions.
     - adc_model prints converter_cpu_s, the CPU time of its converter transient (about 80 s at each corner). The fault that moves a model figure is caught by the dac_msb_dnl row and not by a converter row.
   * - R10
     - low
     - With 50 fF on fn and fp the integration noise at ff_hot is 320 to 370 uV, above the 300 uV that the SNDR budget assumed.
     - The SNDR budget carries 350 uV. The comparator reaches it with a 2/0.3 um tail, which slows the integration, and 27 fF on fn and fp. The 60 fF of the plan would have raised the energy at tt past its 0.7 pJ target for noise that was already met.
     - comparator_noise at ff_hot, and the model_sndr row, which takes the noise that comparator_noise's method gives at its corner.
   * - R11
     - low
     - vrefp delivers about the charge that vrefn takes back, so a signed sum of source currents reads the references as zero and hides a static path between them.
     - supply_current_ua adds the magnitude of each source's mean current.
     - supply_current row, and ``tests/test_adc_dc.py`` with a known 10 uA path from vrefp to vrefn.
   * - S1
     - high
     - With Cp at 3% of Ct the converter saturates at plus or minus 1.165 V, so inputs at plus and minus 1.2 V give end codes and 0.6 V reads about 8 LSB off the endpoint line. The linearity bench at plus and minus 1.1 V missed it.
     - Part of the array sits on a separate sub-array top plate. It is shorted between sides while tracking and joined to the main top plate once the sampling switches are open, so the input is sampled on fewer units plus Cp while all 512 switch. A non-overlapping generator in albite_subarray_switch orders the two. The sub-array first held 16 units, after C1 held 12, and since C9 holds 16 again, weights 3, 2 and 1 with the LSB unit and the dummy.
     - input_range and subarray_join_order rows from dac_dnl at every corner, and adc_dc across plus and minus 1.2 V.
   * - S2
     - medium
     - Nothing bounds when the routed logic sets the DAC. A path of 5.5 ns at the slow corner leaves the DAC about 10 ns, where its error passes 1/2 LSB, and the co-simulated logic in adc_dc had no delay at all.
     - The co-simulated outputs arrive 3 ns after each falling edge in adc_dc, and the DAC must settle within 12 ns. The flow will constrain level_p, level_n and enable to arrive within 3 ns of the falling edge, clock tree included.
     - dac_settling row (at most 12 ns) at every corner and adc_dc with the 3 ns delay. The flow's constraints hold level_p, level_n, enable and sample to 3 ns after the falling edge with the tree included, and the routed outputs arrive by 2.914 ns at the slow corner with the clock gates in the clock path (logic_flow, setup slack rows).
   * - R12
     - medium
     - A noise fault planted in the comparator's first stage cannot fail its row. The extracted noise is 245 to 358 uV against 500 uV, and halving the tail's length moves an integrating stage's noise by 20% at most.
     - The comparator fault breaks the technique instead. The control pMOS M12 has its gate on its own drain, in the schematic and the layout alike, so the pair no longer pulls the losing node back and no decision comes. comparator_delay then prints the rest of the half period (C4).
     - The [[fault]] entries of ``signoff/albite_comparator.toml``, each a patch in ``tests/faults``: the control pair fault reads 15.6 ns, and a cross-quad finger wired to the wrong input fails LVS. The fault that moves a model figure first put the last unit of weight 8's upper half on the dummy's net, and since R16 gives the driver of weight 8's last upper octet the level bit of weight 7's upper half. The dac_msb_dnl row of ``signoff/albite.toml`` catches it with a mid-scale DNL of -32.1 LSB at tt on the extracted array. On a copy with the fault, adc_model at tt gives an SNDR of 31.5 dB against 60.5 dB, an ENOB of 4.93 against 9.76, and INL and DNL of 16.0 and 15.9 LSB against 0.09 and 0.09 LSB, while the model follows the transistor codes exactly.
   * - R13
     - medium
     - With the range at exactly 1.2 V a comparator offset of one sigma clips the +1.2 V input by two codes, and the middle codes sit up to 1.5 LSB from the endpoint line.
     - The input range is held between 1.205 V and 1.220 V at every corner (C1), and since R20 between 1.207 V and 1.220 V.
     - input_range row, with its upper bound, from dac_dnl at every corner and at the six crossings of ``doc/crossings.rst``.
   * - R14
     - medium
     - adc_model must run the converter transient a second time at each corner, and a logic_flow bench without no_corners would print the same slack three times.
     - Each converter transient stays within 10 CPU minutes, and logic_flow takes no_corners with its reason.
     - adc_model prints the CPU time of its converter transient at each corner, and logic_flow runs once with no_corners.
   * - R15
     - low
     - code_difference_lsb is an integer, so an input 0.05 LSB from a transition reads one code apart though the model is good.
     - adc_model also prints the largest distance of each transistor code from the model's unrounded value, with a 0.5 LSB target.
     - adc_model prints model_distance_lsb, which the model_distance row holds to 0.5 LSB at every corner.
   * - C1
     - medium
     - With 16 units off the sampling node the range was 1.222 V to 1.228 V, so one LSB was 2.39 mV against 2.34 mV.
     - Weights 3 and 1, the LSB unit and the dummy (12 units) sit on the sub-array. Ten units were tried first and left 1.2053 V at ff_hot once the comparator's extracted input wiring loaded the top plates. With 12 the range is 1.214 V, 1.216 V and 1.210 V at tt, ss_cold and ff_hot.
     - input_range row from dac_dnl at every corner.
   * - C2
     - medium
     - The bootstrap capacitor's bottom plate dipped to -0.47 V at the start of tracking and forward-biased two junctions by 0.47 V and 0.48 V.
     - An inverter driven by the boosted gate holds the bottom plate grounded until the gate has risen, with a wider grounding device and a 17 um bootstrap capacitor so tracking is unchanged. The worst junction is now 0.15 V. A junction of the top-side pMOS still conducts while the supply ramps, and is listed in ``signoff/pending``.
     - ``tests/test_bootstrap_overstress.py`` at ff_hot, which also fails on a junction forward-biased by more than 0.3 V from the first track on.
   * - C3
     - medium
     - comparator_noise read the balance level of fn and fp after the pair had decided, so it took the mean of the rails and its settling check could not fail.
     - The level is read after the common fall ends and before fn and fp part, and a level that drifts or a pair that has parted is refused. On the schematic at tt the noise was 320 uV before and 322 uV after. On the extraction the transient also ties fn to fp through 1 ohm, since the layout's small offset parts them before the fall ends. Since then fn and fp cannot part in the deck, so in a run only the drift check can fail, and the check that they had not parted fails only on its planted case.
     - comparator_noise at every corner, and two planted cases in ``tests/test_comparator_noise.py`` that must fail.
   * - C4
     - medium
     - A comparator that never decides made comparator_delay print no figure, so the run was voided instead of the row failing.
     - Each decision is taken to come at the falling edge unless q has crossed and still holds the right level there, so a missing decision prints 15.6 ns.
     - comparator_decision_time row, and the comparator fault of R12, which it catches.
   * - C5
     - low
     - No transistor run converted an input beyond full scale.
     - adc_overrange converts -1.5 V and +1.5 V and then a mid-scale input at tt. They give 0, 1023 and the ideal code 512.
     - overrange_end_codes and overrange_recovery rows at tt, with their reason, and the overstress test, whose input steps reach the pin levels of plus and minus 1.5 V.
   * - C6
     - low
     - The measurement that the overstress test used sat in ``model/``, which is meant for the converter model, and the DAC netlist was written twice by one check.
     - The measurement moved to ``tests/overstress.py``, and the DAC netlist is a file target of the Makefile.
     - ``make check``.
   * - L1
     - medium
     - The plan draws the control pair and the switch pair interdigitated ABBA. Drawn as one four-finger row, the outer device has two unshared drain strips and the inner one a shared strip, so fn carried 1.16 um2 of drain against 0.58 um2 on fp, and the extracted comparator gave the same answer at plus and minus 1 mV.
     - Each pair is drawn AABB with end dummies, each device's two fingers sharing one drain strip, so the drains are equal. The pair gives up a common centroid over about 1.6 um, where its gradient offset is small beside its random offset of 2.5 mV referred.
     - comparator_delay on the extraction at every corner, and comparator_offset with 30 samples at tt, ss_cold and ff_hot.
   * - R16
     - high
     - Once the capacitor array is drawn and simulated from its extraction, the planted DAC fault, one weight-8 unit on the dummy's net in the array's schematic, no longer reaches dac_msb_dnl.
     - The fault moves into wiring that is never drawn: one driver of a weight-8 octet takes its input from the weight-7 level bit.
     - The [[fault]] entry of ``signoff/albite.toml`` with ``tests/faults/msb_octet_on_weight7_level.patch``, in which the driver of weight 8's last upper octet takes the level bit of weight 7's upper half. dac_msb_dnl catches it on the extracted array. The datasheet records the model figures that it moves. A unit moved in the drawn array fails the array's LVS in ``signoff/albite_cdac_array.toml``.
   * - R17
     - medium
     - A transistor sine of the whole converter at 984 kHz and 1.15 V peak gives a third harmonic of -66.8 dBc at ss_cold against -76.7 dBc from an ideal quantizer of the fitted sine on the same 128 points, because the bootstrapped switch still tracks at the sampling edge with a time constant that follows the input.
     - The switch is sized by a bench of its own, switch_sine, for an SFDR of at least 70 dBc at every corner, and the whole converter is judged harmonic by harmonic against an ideal quantizer on the same record. The switch is now 28/0.5 um, twice the width of the first, with a 1.35 pF bootstrap capacitor.
     - The switch_sfdr row of ``signoff/albite_bootstrap_switch.toml`` on the extracted switch gives 103.6 dBc at tt, 77.7 dBc at ss_cold, 102.0 dBc at ff_hot and 74.0 dBc at fs_cold, a crossing that the configuration adds as a corner, against 66.5 dBc at ss_cold for the first switch's schematic on the same bench. With a 0.97 pF capacitor the crossings gave 68.9 dBc at fs_cold. The planted quarter-size bootstrap capacitor fails the row at 27.2 dBc at fs_cold. ``make sine`` runs the whole converter near Nyquist at three corners. On revision 65844bd its SNDR lay 0.12 dB, 0.44 dB and 0.12 dB below an ideal quantizer's on the same record at tt, ss_cold and ff_hot, and the third harmonic at ss_cold was -74.4 dBc against -66.8 dBc before. On revision 2f6ee63, with every leaf extracted, it lies 0.03 dB, 0.20 dB and 0.44 dB below, and the third harmonic at ss_cold is -79.8 dBc, as the datasheet records.
   * - R18
     - medium
     - Gating cannot bring the logic to 30 uA at 2 MS/s and 8 uA at 250 kS/s, because combinational switching, the output loads, the step counter and the root of the clock stay.
     - Design targets of 40 uA and 12 uA. Registers are gated in groups that change together, one conversion gate stops every gated register through tracking and the idle frames, valid stays on the free clock, and the idle frames are counted by three registers clocked once a frame.
     - logic_flow prints logic_current_fast_ua and logic_current_slow_ua from the power report at tt with the activity of conversions at each speed, held by the logic_current_fast and logic_current_slow rows. They give 43.3 uA and 15.5 uA, so both targets are missed and listed in ``signoff/pending`` with the attempts made. adc_rate gives 4.44 uA for the analog blocks at 250 kS/s and tt with every leaf extracted, 3.43 uA before the array was drawn (slow_supply_current row, at most 5 uA).
   * - R19
     - medium
     - Removing the 30 fF wiring estimate once the array is drawn also removes the routes that no drawn cell holds, so the parasitics read low by 10 fF to 20 fF a side.
     - The analog top keeps route estimates on top_p, top_n, sub_p and sub_n, sized from the floorplan, and loses only the array's share.
     - The analog top carries 8 fF on top_p and top_n and 3 fF on sub_p and sub_n for about 100 um and 30 um of route at 0.08 fF/um, beside the extracted array's own 70.8 fF, as the datasheet lists. The input_range row from dac_dnl with every leaf extracted gives 1.2149 V, 1.2185 V and 1.2098 V at tt, ss_cold and ff_hot.
   * - R20
     - low
     - A range floor of 1.205 V leaves 5 mV beyond full scale, 2.2 sigma of the comparator's offset, so a converter with a three-sigma offset clips by one code at one end and the endpoint line tilts.
     - The floor rises to 1.207 V, three sigma of the measured offset of 2.29 mV. The ceiling stays at 1.220 V.
     - input_range row from dac_dnl at every corner, now from 1.207 V to 1.220 V.
   * - R21
     - high
     - A switch body in an isolated p-well tied to the input from the start of tracking forward-biases the drain junction by up to 0.65 V for 3 ns to 4 ns at ff_hot, while the top plate still holds the previous sample.
     - A body in a p-well stays at vss while holding and for the first 15 ns of tracking. A wider device on the substrate avoids the case, and the switch takes that way, so its body stays the substrate.
     - ``tests/test_bootstrap_overstress.py`` simulates the extracted switch at ff_hot through steps between the pin levels of -1.5 V and +1.5 V and finds no junction forward-biased by more than 0.154 V from the first track on. It runs at ff_hot only.
   * - R22
     - medium
     - A switch twice as wide adds about 0.75 units of effective top-plate parasitics and leaves the range at 1.2035 V at ff_hot.
     - The sub-array is re-tuned on the extractions once the switch is chosen. The extracted switch of twice the width moved the range by 0.75 mV at ff_hot, about 0.3 units, less than half the estimate, so the sub-array keeps its 16 units. Once the sub-array switch was drawn as well, the range fell to 1.2075 V at ff_hot and to 1.2066 V at the ss_cold_rc_low crossing, under the floor. The dummy unit on the sub-array held no charge that sets the range, so its slot now holds the top unit of weight 4's upper half, joined to its octet's driver outside the array, and that unit's old place is a spare on vss. The sub-array then switches 16 units, which lifts every corner by about 2.3 mV.
     - input_range from dac_dnl with every leaf extracted gives 1.2149 V, 1.2185 V and 1.2098 V at tt, ss_cold and ff_hot, against 1.2125 V, 1.2162 V and 1.2075 V before the unit moved. At the crossings (``doc/crossings.rst``) it lies between 1.2089 V at ss_cold_rc_low and 1.2192 V at ff_hot_rc_high.
   * - R23
     - medium
     - A larger switch gate falls later after sample, up to 1.3 ns at four times the width, and a join that comes first charges the sub-array from the input.
     - subarray_join_order stays met at every corner, or the join starts from a gate-low signal of the switch cell. The join still waits for the wider gate, so no gate-low signal is added.
     - switch_sine prints the gate's fall after sample, 0.80 ns, 1.13 ns and 0.67 ns at tt, ss_cold and ff_hot on the extraction, against 0.55 ns, 0.79 ns and 0.46 ns before. The subarray_join_order row from dac_dnl gives 1.45 ns, 2.14 ns and 1.21 ns of margin with the switch extracted, and 2.17 ns, 3.19 ns and 1.77 ns with the sub-array switch extracted too, whose drawn join comes later.
   * - R24
     - medium
     - adc_rate with two conversions at 250 kS/s runs about 9 us of transient, 10 to 11 CPU minutes a corner, beyond the 10-minute budget.
     - One conversion at 250 kS/s between fast ones, about 5.3 us, with the supply current taken over the 4 us from the first idle frame to the end of the slow conversion.
     - adc_rate at every corner. ``signoff sim signoff/albite.toml adc_rate --corner tt`` took 89 s of CPU time with its post script, and the runs at ss_cold and ff_hot about 140 s each while three runs shared the machine. The signoff log gives only the whole spec group's time, 374 s on 8 cores in the run of ``bash .ci/run``.
   * - R25
     - low
     - A figure of merit of 1.8 V times every current counts the reference charge twice, once out of vrefp and again into vrefn.
     - The power counts what vdd and vrefp deliver, logic included, and the ENOB is that of a transistor sine near Nyquist with the comparator's estimated noise added in power.
     - The datasheet's power tables at both speeds count vdd and vrefp, logic included, and the figure of merit takes the ENOB of ``make sine`` at tt with the noise added, 9.85 on revision 2f6ee63.
   * - R26
     - medium
     - At ff_hot the analog blocks draw 13.3 uA at 250 kS/s, and 9.85 uA from vdd through every idle frame, where nothing switches. The driver's input pMOS (3/0.15 um) leaks about 140 nA when off, and half the 138 drivers hold their input high at the sampling levels. Alone in an idle state the comparator leaks 0.25 uA and the sub-array switch 0.08 uA.
     - The driver's input inverter is 1.26/0.35 um and 0.42/0.18 um, and its output stage's off device has its gate beyond its source in either input state, so the 138 drivers leak 2.0 nA together at ff_hot, about 14 pA each. The sub-array switch's three pMOS that sit off while sample is high are 0.25 um long. The analog blocks' idle current is held to 1 uA at every corner.
     - The idle_current row from adc_rate, the mean current magnitudes of vdd, vrefp and vrefn over the second to the sixth idle frame, gives 0.004 uA, 0.002 uA and 0.244 uA at tt, ss_cold and ff_hot. leaf_idle runs each leaf alone in the idle state at every corner, and the leaf_idle_current row holds their sum to 1 uA. At ff_hot the comparator draws 243 nA, the 138 drivers 2.0 nA, the two sampling switches 0.06 nA and the sub-array switch 0.05 nA, against 9.56 uA for the drivers before. adc_rate's current at 250 kS/s at ff_hot is 4.63 uA against 14.1 uA before.
   * - R27
     - low
     - The driver's input inverter drives the output stage's two gates, about 2 fF, yet loads each level output with 6.4 fF, 0.88 pF over the 138 drivers.
     - The input inverter is sized to its load, and the flow's output loads take its new input charge. The output stage grew to settle an octet within 1 mV in 3 ns at ss_cold.
     - driver_settle in ``signoff/albite_driver.toml`` prints the input load, 4.07 fF at tt on the extraction, which the flow's constraints take as 4.1 fF, and the charge drawn from vrefp on a rising edge, 133.8 fC against the 122.2 fC that the octet takes. On the schematic at tt the first driver drew 126.9 fC and the new one 130.7 fC, so the slower edge into the larger output stage costs 3.8 fC an edge. logic_flow gives 43.3 uA at 2 MS/s and 15.5 uA at 250 kS/s, against 44.0 uA and 15.6 uA, with the sample port's load risen to the extracted switches' 18.1 fF and the sub-array switch's 8.9 fF.
   * - R28
     - low
     - Inside the converter the comparator's threshold sits near -1.1 mV, from kickback onto the floating top plates, against -0.05 mV on the offset bench, whose inputs are driven by sources. The model takes the bench's value, so its codes near a transition lean by about half an LSB.
     - adc_model takes its threshold from a staircase in which the comparator's inputs sit on 5.4 pF of top plate, tracked for two cycles and then held through the ten comparisons of a frame, each comparison's threshold weighted by the transitions that it decides.
     - adc_model at every corner. The staircase gives -0.05 mV at every comparison and corner, the same as the driven bench, so a constant residue on floating plates leaves no threshold of its own and the model's threshold is unchanged. model_distance was 0.326, 0.232 and 0.267 LSB at tt, ss_cold and ff_hot on revision 16b6f18, with the drivers and the sub-array switch on their first schematics, and is 0.000 LSB at all three with every leaf extracted, every model code agreeing with the transistor code.
   * - C7
     - low
     - comparator_offset and adc_model's offset staircase clocked the comparator at 100 MHz, so each reset lasted 5 ns against the product's 15.6 ns and an incomplete reset would have shown as hysteresis.
     - Both staircases now clock the comparator at 32 MHz and step once a cycle, 3 ns after each falling edge, reading q 0.1 ns before the next.
     - comparator_offset_sigma with 30 samples at tt, which gives 2.29 mV as it did at 100 MHz, and adc_model, whose offset (-0.05 mV at tt) and model figures are unchanged.
   * - C8
     - low
     - dac_dnl and the model's DAC deck read their states over windows at fixed times, and a window past the end of a shorter run averages to 0 with no error.
     - Each deck finds a value beyond its last window, so a run that stops short fails.
     - ``tests/test_dac_dnl_windows.py``, with a case deck that stops before its last window and one that runs past it, and a check that dac_dnl's guard lies beyond every window and before the end of its run.
   * - C9
     - medium
     - On the first extracted array, with its 65 fF of top-plate parasitics and the route estimates, 12 units on the sub-array left the input range at 1.2053 V at tt, below the 1.207 V floor.
     - Weight 2 moved to the sub-array, which now fills the two centre columns of the array (16 units).
     - input_range row from dac_dnl on the extracted array at every corner.
   * - C10
     - medium
     - At ss_cold the standard-threshold short between the sub-arrays barely conducts near 0.92 V at 1.62 V and -40 C, so 100 ns of tracking left 44 mV of the previous conversion between them, about 1.4 mV on the top plates once joined, and the model's distance from the transistor codes reached 0.572 LSB on the extracted array.
     - The short is a low-threshold transmission gate like the join, which equalises the sub-arrays within 10 ns at ss_cold. The model's DAC deck also switches sample with the logic's 0.2 ns edge.
     - model_distance row from adc_model at every corner, which at ss_cold compares the model with a converter whose every sample follows a conversion. It gives 0.00 LSB at ss_cold, against 0.572 LSB before the repair.
