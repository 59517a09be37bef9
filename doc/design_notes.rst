Design notes
============

Each note records a failure met while building albite, with its cause and the fix that is now in the design.

SAR logic and co-simulation
---------------------------

Output bits above 31 read wrongly
   The first wrapper had one 47-bit output port. In ngspice, bits 46 to 32 came back as copies of bits 14 to 0, because ngspice's Verilator shim tests output bits with a 32-bit integer mask. The outputs are now split into two ports of 15 and 32 bits.

Net order of a d_cosim port
   The shim lists each port's bits from its most significant bit down, so the first net of a port's list is its top bit and not bit 0. Every ``d_cosim`` instance in the project lists the nets from bit 46 down to bit 0, and the smoke test checks every level bit against the switching rule.

Port layout check
   vlnggen writes a 32-bit port without its size field (``VL_DATA(,out_low,31,0)``), which failed the first check of the generated layout. The shim does not use that field, and the rule now expects that exact text.

Codes read while changing
   The first smoke test read the data word as valid rose and got 359, 511 and 749. Data and valid leave the same registers on the same edge, so the word was still changing at that point. The benches now read the word in the middle of the valid pulse.

A comparison in an ngspice expression
   ``>`` inside a ``let`` is taken as an output redirection and wrote a stray file. ngspice decks in the project use ``gt``.

Level bits driven from several blocks
   The first gated logic wrote the bits of each weight straight into ``level_p`` and ``level_n`` from one clocked block per gate, and Verilator's lint refused the vectors as driven from blocks with different clocks. Each weight now holds its four bits in registers of its own, and the level vectors are assigned from them.

Constant selects in a combinational block
   Icarus refused constant bit selects of the level vector inside ``always_comb`` with a "sorry" message. The result word is now built by a continuous assignment.

Comparator
----------

A 1 mV decision flipped by kickback
   In the first sizing (holding nMOS 2 um, latch pMOS 2 um, second-stage tail 4 um) the second stage fired while fn and fp were only a few millivolts apart. The gate-drain capacitance of the holding nMOS kicked fn back up, and the control pair then regenerated the wrong way, so q rose and fell again. The holding nMOS are now 4 um, the latch pMOS 1 um and the second-stage tail 2 um, so the second stage waits for the first.

Noise over its target at ff_hot
   With a 4/0.15 um first-stage tail the integration time at ff_hot was 0.32 ns and the noise 398 uV. A 2/0.3 um tail integrates longer at a higher gm/Id in the pair and gives 342 uV, at the cost of decision time (0.95 ns to 1.29 ns at tt) and energy (0.62 pJ to 0.70 pJ).

Integration time taken from the control threshold
   t_int was first the time for fn and fp to fall by the control pMOS threshold. The pfet_01v8_lvt threshold is only about 0.16 V at ff_hot, which gave 0.094 ns and 674 uV. t_int is now twice the time from the gated clock edge to the midpoint of the common fall of fn and fp with equal inputs, and the noise analysis is taken at that midpoint. The deck checks that the level at which the control pair holds the nodes has settled and otherwise writes no t_int, so the script fails.

Noise balance read after the decision
   comparator_noise took the balance level of fn and fp at 10 ns and 11.5 ns, when the pair had already decided and sat at the rails, so it read their mean (0.89994 V at tt) and its settling check could not fail. The deck now finds the end of the common fall, where its slope eases to 10 mV/ns, and reads the level half the fall's duration later (0.80 ns after the edge at tt, with fn and fp 95 uV apart). The script refuses a level that drifts by more than 5 mV or a pair more than 5 mV apart, and two planted cases in ``tests/cases`` make each refusal fail.

Noise balance caught on the clock kick
   The first search for the end of the fall started at the clock edge and caught the edge's upward kick, which gave a level of 1.787 V and an integration time of 0.068 ns. The search now starts once the common mode has fallen by a tenth of the supply.

Noise balance read in the undershoot
   At ss_cold the common mode undershoots after its fall (0.778 V before it settles at 0.787 V), and a level read at the end of the fall was 10.3 mV low, which the new check refused. The level is read half the fall's duration after its end.

A missing decision voided the run
   When q never moved, the delay deck printed an empty decision_ns and the run was voided instead of failing the row. Each decision now starts at the falling edge, the measure runs from the rising to the falling edge, and the bench lists the two measures as allowed to fail, so a comparator that never decides prints 15.6 ns.

Offset runs voided by a glitch of q at ss_cold
   At ss_cold with mismatch, 4 of 30 offset samples gave no figure. Within 1 mV of the threshold the second stage sometimes fired on a few millivolts of first-stage difference, q rose for about a nanosecond and the control pair then regenerated the other way, so the bench, which took the first rise of q as the flip and wanted q high ever after, found q low again. The final decisions at the falling edge were monotonic in every sample. The offset deck now reads q just before each falling edge, where the logic reads it, and counts any later low decision as a reversal that voids the sample. The delay deck likewise takes the last crossing of q and wants q at the right level at the falling edge.

Time step too small
   The delay deck stopped at 46.875 ns with "Timestep too small" on the enable source at a 10 ps step. A 5 ps step runs.

Offset threshold found before the staircase
   In one mismatch sample the SR latch started metastable from the operating point and resolved high at 1.2 ns, which was taken as the threshold. The flip is now searched only after 10 ns.

No data from ``.noise``
   A ``save`` list left ``.noise`` with nothing stored. The deck clears the saved vectors after the transient.

A late decision printed nothing
   The delay deck first printed each sign's decision time only when q moved before the clock fell, so a late decision would have left the row judged on the other sign alone. Both signs are now printed whatever they measure.

Comparator layout
-----------------

Precharge drain left off fp
   The first full layout never joined the right precharge device's drain to the fp track, and LVS found an extra net. An m2 bridge now joins them.

The same side lost both decisions
   On the first extraction the comparator gave the same answer at plus and minus 1 mV at every corner. The control pair and the switch pair were drawn as one four-finger row, ABBA, in which the outer device had two unshared drain strips and the inner one a shared strip, so fn carried 1.16 um2 of drain against 0.58 um2 on fp, about 1 fF of junction. Each pair is now drawn AABB with end dummies, each device's two fingers sharing one drain strip, so both drains have the same area.

A clock track beside one gate track
   With the drains equal, fp lost both decisions. The gated clock ran under the control pair beside the fn gate track only, and coupled 1.34 fF to fn against 1.01 fF to fp. At the clock edge that difference kicks fn and fp apart by more than a 1 mV input does. The gated clock now runs up both outer sides to the precharge gates and across the top on metal 4, which brings the difference to 0.01 fF.

Gate tracks on opposite sides of the control pair
   The cross-coupled gate tracks ran above the pair for fp and below it for fn, so fp sat nearer the latch's supply node and fn nearer the input pair's ring. fp coupled 0.169 fF to the latch node against 0.093 fF on fn, and at ff_hot one sign never decided. Both gate tracks now run above the pair and change places at its axis, each half near the pair and half one track further out, so the two nets see the same neighbours. The difference to the latch node is now 0.018 fF.

Metal 4 link left open
   The first metal 4 link of the gated clock was drawn with a via3 of 0.2 um, which Magic writes no cut for, so the two sides of the gated clock stayed apart and LVS found an extra net. The via3 is now drawn 0.32 um square in a 0.4 um metal 3 pad.

Twisted gate tracks too close
   The outer gate track first sat 0.4 um above the inner one, and the via pads on it came within 0.13 um of the inner track against the 0.14 um metal 2 spacing. The outer track is now 0.44 um above the inner one.

Energy over its limit on the extraction
   With the drawn wiring, about 14 fF on each of fn and fp, the energy at tt was 1.02 pJ against 1.0 pJ, and 0.36 pJ of it came through the latch's supply device while fn and fp were still falling and the holding nMOS still conducted. The first-stage tail is now 0.15 um long instead of 0.3 um, so fn and fp fall sooner, the latch's supply device is 0.3 um long, and the holding nMOS are 2 um instead of 4 um. The energy is 0.77 pJ.

Latch supply fingers too close
   Lengthening the latch's supply device to 0.3 um brought its diffusion within 0.27 um of its neighbours and left a sliver of metal 1 at its source. The two fingers moved 0.1 um inward and their source straps follow the source.

Noise balance lost on the extraction
   With equal inputs the drawn comparator still parts fn and fp within a nanosecond, since its layout leaves a small offset, so the noise deck found no balance to read. fn and fp are tied through 1 ohm for the transient, which leaves their common fall as it is and stops them regenerating, and the tie is opened for the noise analysis.

Decision time over its design target
   The design target is 1.5 ns at every corner, half the 3 ns limit. The first extraction gave 1.86, 1.79 and 2.17 ns at tt, ss_cold and ff_hot. A shorter tail and the balanced gate tracks gave 1.60, 1.83 and 1.67 ns. Halving the holding nMOS gave 1.40, 1.77 and 1.52 ns. The rest is the drawn wiring on fn and fp, and a wider tail that would recover it would raise the noise at ff_hot past its 360 uV target, so the target stays missed at ss_cold and ff_hot and is listed in ``signoff/pending``.

Capacitor array layout
----------------------

Pitch below the MIM rules
   A trial pitch of 3.9 um by 3.4 um broke KLayout's capm.2b, 1.2 um between different bottom plates, and Magic's capm.11, 1.34 um from a MIM to another plate's metal 3. The unit cells now sit on 4.13 um by 3.57 um.

Edge octets short of coupling
   In the first draft every column of one half faced the same way, so each top strap coupled about 0.8 fF into the next column's bottom contact. The two outermost weight-8 octets had no such neighbour and carried 5.81 fF against 6.61 fF elsewhere, about 0.14 LSB at mid-scale. Neighbouring columns now face each other contact to contact and top plate to top plate.

Top plate parasitics of 120 fF
   The first draft put 75 fF from the top plate to vss and 45 fF to the substrate, where its straps crossed bare gaps and every column left through the ring alone. Joining each octet's plates, sharing one exit between two columns and raising the bus to 3 um above the ring brought it to 65 fF. A bus at 1.5 um gave 74 fF and one at 6 um 70 fF.

A notch in metal 4
   KLayout's m4.1 and Magic's met4.1 flagged a 0.15 um notch where the outer columns' top straps turned into their exit. The exit now starts at the turn's lower edge.

Smaller units with less wiring
   The extracted array gave a mid-scale DNL of +0.17 LSB with no mismatch, against 0.000 on the schematic. The metal 3 bridges that joined a group's bottom plates ran beside the top strap, so a unit alone in its group carried 0.725 fF of wiring to its own bottom plate against 0.902 fF in an octet, and each smaller half added about 0.03 LSB. The bridges are gone. Every unit, the ring's bottom row included, now carries the same metal 2 sheet of its own bottom plate, each group joins on a metal 1 track under the sheets, and the top plate is a mesh with a wire in every gap beside the top plates and a rung in every row gap. Every unit's wiring is within 0.005 fF of the others, and the nominal mid-scale DNL is 0.006 LSB.

Straps over bare row gaps
   With the bridges removed alone, the top strap over every row gap coupled to the substrate and the top plate gained about 29 fF. The metal 2 sheets under the gaps shield it.

Edge octets short again
   After the bridges went, the edge octets still carried about 0.008 fF less a unit, because their inner neighbour's top-plate metal was missing on the outer side. A copy on vss in the ring column could not stand in for it. The top-plate wire in every gap beside the top plates, the ring's included, gives every column the same neighbour.

Via enclosures at the sheets
   Magic's via2.4a and via.5a and KLayout's via2.5 and via.5a flagged the first metal 2 sheets, whose arm ended at the via2 and whose metal 1 tracks ended at their top via1. The arm now runs 0.23 um past the via2 and each track 0.085 um past its top via1.

Floating dummies in the top row
   The first metal 2 bar that joins the top ring row missed the corner vias and left 64 dummies floating, which LVS found. The bar now spans them.

Range below its floor on the extraction
   With weights 3 and 1, the LSB unit and the dummy (12 units) on the sub-array, the first extracted array's 65 fF of top-plate parasitics and the route estimates left the input range at 1.2053 V at tt, below the 1.207 V floor. Weight 2 moved to the sub-array, which now fills the two centre columns (16 units), and the range is 1.2138 V, 1.2173 V and 1.2087 V at tt, ss_cold and ff_hot.

Array bench reset too weak
   dac_array resets the top plate through a transmission gate. At 10 um the gate reached only 0.894 V at ss_cold, and its own capacitance added about 58 fF to the measured top-plate capacitance. It is now 20 um, and a replica gate open at its far end takes the same common-mode step, so its charge is taken off the total.

Corner crossings
----------------

Mismatch figures read as failures
   The first crossings script took a figure printed over mismatch samples, which carries its sigma in brackets after a space, for an unparsed line, and listed every mismatch run as failed. The script no longer reads figures at all. It runs signoff on a scratch configuration with the crossings added as corners, and the page keeps what signoff printed.

Converter runs without the logic library
   The first crossings run started before the co-simulation library had been built, and every adc_dc run stopped at ngspice's d_cosim load. ``make crossings`` now builds everything first.

Sampling switch, drivers and DAC
--------------------------------

Main switch would not simulate
   An nfet_g5v0d10v5 at W of 20 um or 16 um with four fingers stopped with a fatal BSIM4 error ("Pclm negative") in one of the kit's bins. The switch became 14 um in two fingers. At 28 um it now has four fingers of 7 um, which simulate.

False overshoot in the overstress run
   Trapezoidal integration rang on the sample edges and read as up to 64 mV of overshoot. The overstress deck uses gear integration with 20 ps steps.

Internal phase below ground
   The switch's internal inverter output fell to -67 mV at the start of tracking, kicked through the 5 V pMOS from the capacitor to the gate. The inverter was made stronger.

Gate and cascode below ground
   On a full-scale input step the cascode of the gate pull-down reached -6 mV with 1 um pull-downs. These devices are now 4 um and 8 um.

1.8 V devices over 1.98 V
   At 1.98 V the internal inverter's output overshot vdd by about 7 mV each time sample rose and undershot ground by about 2 mV as it fell, which put its own devices and the two 1.8 V devices it drives just over 1.98 V. The overshoot is Miller coupling and did not shrink with sizing. The inverter, the bottom-plate grounding device and the gate pull-down are now g5v0d10v5 devices, and the overstress test holds every transistor to its own rating.

Bootstrap capacitor bottom plate below ground
   At the start of tracking the bottom plate was released before the boosted gate had turned the switch's charging device on, so the gate drew its charge out of the capacitor and the plate floated to -0.47 V. That forward-biased the grounding device's drain by 0.47 V and the top-side pMOS source by 0.48 V. A small 5 V inverter driven by the boosted gate now drives the grounding device, so the plate stays grounded until the gate has risen and is grounded again only after it has fallen. The worst junction in the overstress run at ff_hot is now 0.15 V.

Weak grounding device after the first junction fix
   The inverter alone, with the old 2 um grounding device, still left a -0.18 V dip and cost 54 mV of overdrive and 0.7 ns of settling, because the device was too weak for the gate's charging current. The grounding device became 4 um, the inverter 0.5 um and the bootstrap capacitor 17 um square, which restored the overdrive (1.733 V against 1.740 V) and the settling (16.8 ns to 0.6 mV). The capacitor has since grown for the sine near Nyquist.

Junction forward-biased during power-up
   While the supply ramps in 20 ns, the source junction of the top-side pMOS conducts into its own well by up to 0.95 V, because the boosted node and that well can charge only through it until the device turns on. It lasts only while the supplies ramp. The overstress test judges junctions from the first track on and names this exception, and it stays listed in ``signoff/pending``. With a 0.97 pF capacitor it reached 0.966 V on the extraction, and with the 1.35 pF capacitor 0.981 V. A 6 um top-side pMOS in place of the 2 um one lowered it to 0.747 V with 0.97 pF, still above 0.3 V, and loaded the boosted gate, so it was not kept.

Stray file from ngspice
   ngspice writes ``bsim4v5.out`` into its working folder. The overstress test runs ngspice in ``build/tests``.

Sampling switch for a sine near Nyquist
---------------------------------------

Third harmonic at ss_cold
   The first switch, 14/0.5 um with 0.58 pF, gave an SFDR of 66.5 dBc at ss_cold in switch_sine, with the third harmonic largest. At 1.62 V and -40 C the boost is only 1.46 V, and the on-resistance follows the input through the body effect, so the tracking lag moves with the input. The switch is now 28 um in four fingers, and with a 0.97 pF capacitor it gave 73.8 dBc on the extraction.

SFDR under its limit at a crossing
   With a 0.97 pF capacitor, switch_sine at the fs_cold crossing, fast nMOS and slow pMOS at 1.62 V and -40 C, gave 68.9 dBc. There the boost is lowest, 1.45 V. On the schematic at ss_cold a larger capacitor had done more than a wider switch (79.5 dBc with a 26 um plate, 80.4 dBc with a 42 um switch as well), so the capacitor grew. It is now 1.35 pF, which gives 74.0 dBc there and 77.7 dBc at ss_cold, and the switch's configuration holds the row at fs_cold too.

Held samples rounded to six digits
   The first switch_sine deck wrote each held sample with ``echo``, which keeps six significant digits and adds a floor of rounding spurs. It now writes them with ``print`` at 12 digits.

Bootstrap capacitor's top plate left open
   The first layout drew the metal 3 to metal 4 via at its 0.2 um cut size, for which Magic makes no cut, so LVS found 12 nets against 11. The via is now drawn at 0.32 um.

First DRC faults of the switch
   A gate via stood too close to the end of a drain strip on metal 1, a redundant via stack left two metal 3 pieces too close, and the metal 3 pad of the top plate's via stack was under the minimum area. The via is now turned along the gate bar, the stack is removed and the pad is larger.

Short sine records that fold a harmonic onto the signal
   A trial of ``make sine`` with 8 conversions put the seventh harmonic on the signal's bin and the second and sixth on one bin, so the table missed a figure and failed. Short trials take 16 conversions.

Bottom-plate driver and sub-array switch
----------------------------------------

Drivers' input pMOS leaking through the idle frames
   The first driver's input inverter (3/0.15 um and 2/0.15 um) drove only the output stage's two gates, yet at ff_hot its pMOS leaked about 140 nA with the input high, and half the drivers hold their input high through every tracking phase and idle frame. leaf_idle read 9.56 uA for the drivers alone at ff_hot. The input pMOS is now 1.26/0.35 um and the input nMOS 0.42/0.18 um, and the drivers draw 2.0 nA there.

Octet settling with the first output stage
   driver_settle on the first driver's schematic, whose output stage was 0.84/0.15 um and 0.42/0.15 um, settled one octet within 1 mV in 5.73 ns at tt against the 3 ns budget. The output stage is now 4.2/0.15 um in two fingers and 1.26/0.15 um, which settles in 1.34 ns at tt and 2.02 ns at ss_cold on the extraction. Each rising edge draws 3.8 fC more from vrefp at tt on the schematic (130.7 fC against 126.9 fC), and the analog blocks' current at 2 MS/s rose by 2.3 uA, as the power section says.

A logic edge too slow for the driver's input
   The first driver_settle deck drove the input from an inverter sized like inv_1, which is weak for a level port's 114 fF and gave a slow input edge. The flow's slow Liberty allows dfrtp_1 only 86 fF, so the flow would not leave such a cell on that port, and the deck now drives the input from a stage sized like dfrtp_2's output.

Driver layout rules
   The metal 1 pads of the output pMOS's gate contacts were under the minimum area, and the tap implant widened the cell to 4.38 um, past the array's column pitch. The pads now extend downward, and the taps are inset by 0.14 um, so the cell is 4.13 um wide and five abutted copies in every flip pass Magic's rules.

Sub-array switch leaking while sample is high
   Alone in the idle state at ff_hot the sub-array switch drew 75 nA, almost all of it through the sample inverter's pMOS and the short complement's pMOS, each 0.84/0.15 um and off with its input high, and the join stack's first pMOS. These three are now 0.25 um long, and leaf_idle gives 0.05 nA for the cell there in the sign-off run, with the non-overlap and the join's delay no shorter than before.

Short's nMOS dark at ss_cold
   The first notes on the short and join gates said that their nMOS carries the plates near 0.9 V. At ss_cold the low-threshold nMOS needs 0.9 V plus 0.825 V on its gate, above the 1.62 V supply, so near 0.9 V only the pMOS conducts. subarray_switch takes the gaps from the pMOS alone where the nMOS never reaches its turn-on level.

Top plates unequal in the sub-array switch
   The first extraction coupled top_p to join_b by 0.259 fF against 0.117 fF for top_n, with track couplings on one side only. A vss strip on each side of the switch row now screens the plates from the generator, and the four gate tracks run on past the N side, which leaves 0.155 fF against 0.117 fF.

Well notches in the sub-array switch
   The generated pMOS wells reached 0.3 um below the row's well and left notches that nwell.2a and hvi.5 refused. The row's well now starts 0.5 um below the pMOS.

A comparison read as a redirection
   In the control block of the first subarray_switch deck, ``let`` with ``<`` was read as a redirection of output, so the vector was missing and the run void. The deck uses ``lt``.

Input range under its floor at a crossing
   With the sub-array switch drawn the range fell by 0.35 mV to 0.5 mV, to 1.2075 V at ff_hot, and dac_dnl at the ss_cold_rc_low crossing gave 1.20659 V against the 1.207 V floor. The dummy unit on the sub-array held no charge that sets the range, so its slot now holds the top unit of weight 4's upper half on a bottom track of its own, joined to its octet's driver outside the array, and that unit's old place is a spare on vss. The sub-array switches one unit more, and the range rose by about 2.3 mV, to 1.2089 V at ss_cold_rc_low and 1.2192 V at ff_hot_rc_high, inside the row at every crossing.

Idle bench not run by the sign-off
   leaf_idle was first added to ``signoff/albite.toml`` with no row, and ``signoff run`` leaves out a bench that no row uses, so the table of leaves would never have been printed in CI. The leaf_idle_current row now holds the leaves' sum to the same 1 uA as the converter's idle current.

adc_rate's input near a transition after the re-tune
   Once the unit moved to the sub-array, adc_model's unrounded code for adc_rate's input of 1.2016 V lay about 0.05 LSB from a transition at ss_cold. adc_rate now converts 1.2007 V, adc_dc's last input, where the unrounded code lies at least 0.3 LSB from a transition at every corner and the transistor codes agree with the model's.

Input loads read with a long time step
   leaf_idle first took the charge that sample draws from its idle run, whose steps are up to 42 ns, and read 25.2 fF a switch and 13.0 fF for the sub-array switch at tt. A second run of 105 ns with a 5 ps step reads 18.2 fF and 8.9 fF.

Converter
---------

Full scale lost to the top-plate parasitics
   With the input sampled on the whole top plate the DAC reaches only Ct/(Ct + Cp) of the span that the input took, about plus or minus 1.188 V at tt, so inputs at plus and minus 1.2 V would read as end codes. Weights 3 to 1, the LSB unit and the dummy now sit on a sub-array that samples no input and is joined to the top plate after sampling, which gives plus or minus 1.226 V at tt.

Range too wide for the LSB
   With 16 units off the sampling node the range was 1.222 V to 1.228 V, so one LSB was about 2.39 mV against the specified 2.34 mV. With weight 3, the LSB unit and the dummy (10 units) on the sub-array the range was 1.209 V to 1.213 V on the schematic.

Range at its lower bound with the drawn comparator
   The extracted comparator adds its input wiring to the top plates, and with 10 units off the sampling node the range at ff_hot fell to 1.2053 V against its 1.205 V bound. Weight 1 joined the sub-array (12 units), which gives 1.2135 V, 1.2157 V and 1.2100 V at tt, ss_cold and ff_hot.

Join measured against a parameter
   The first join measurement in dac_dnl compared the join gate with ``{vdd/2}`` inside the control block, where parameters are not substituted, so the measure found nothing and the run gave no figure. The threshold is now half of the supply vector taken from the run.

Windows past the end of a run
   dac_dnl and the model's DAC deck average their states over windows at fixed times. A window past the end of a shorter run averages to 0 with no error, and one that straddles the end averages what is there, as the case decks in ``tests/cases/dac_dnl_windows`` show. Each deck now finds a value at a time beyond its last window, which fails the run when the transient stops short.

Window guard on a vector not saved
   The first guard in the model's DAC deck found its value on v(vdd_source), which that deck does not save, and every adc_model run stopped with "no such vector". It now finds v(vinp), which the deck saves.

Model's sampled offset at ss_cold
   On the extracted array model_distance rose to 0.572 LSB at ss_cold, because before the first comparison the converter's sampled difference sat 0.9 mV to 2.1 mV below the model's at four of the five inputs and 0.5 mV above it at +1.2 V. Two causes were found. The model's DAC deck switched sample with 1 ns edges where the logic's outputs switch in 0.2 ns, and at ss_cold the sampled offset follows the edge (0.96 mV against 0.72 mV), so the deck now uses the logic's edge. The larger cause was in the sub-array switch, as the next note says.

Sub-arrays left apart after tracking
   The DAC deck's first sample after power-up read 1.2 mV larger in magnitude than its second, which follows a conversion. At ss_cold the standard-threshold short between the sub-arrays (nMOS 1/0.15 um, pMOS 2/0.15 um) barely conducts with the sub-arrays near 0.92 V at 1.62 V and -40 C, and 100 ns of tracking left 44 mV of the previous conversion between them, which reached the top plates as about 1.4 mV once they joined. The short is now a low-threshold gate like the join (nMOS 2/0.15 um, pMOS 4/0.35 um), which equalises the sub-arrays within 10 ns at ss_cold, and the deck's two samples agree within 0.04 mV. model_distance at ss_cold is now 0.00 LSB, every code agreeing.

Converter model
---------------

Guard that could never act
   The first unrounded code refused any converter whose transitions were out of order, so a short weight stopped the model bench outright. A code that the successive approximation gives always lies between its own two transitions, even where a short weight leaves other codes missing. The unrounded code now takes the code from the model's own conversion and interpolates between that code's transitions, and the faulted DAC runs through the bench.

Logic benches
-------------

Unknown test of a concatenation
   In Icarus 13, ``$isunknown`` of a concatenation written in a procedural statement returned 1 with every bit known, and the bench reported unknown outputs and wrong code counts. The checks now read a continuous-assignment net of the outputs.

Initialiser of a static variable
   ``int expected = queue.pop_front();`` inside an ``always`` block declares a static variable, whose initialiser ran once at time 0 on an empty queue. The variables are now declared without initialisers.

Packed-array parameter in the planted fault
   The first logic fault held its weight table in a packed-array localparam, which Icarus refuses. A fault that stops the compiler is not a fault that the bench catches, so the table is now a 32-bit constant read with a part-select.

A stuck valid hung the bench
   The bench ended when its queue of expected codes was empty, so a logic whose valid never fell ran into the watchdog. It now ends when its plan of inputs is used up and counts every missing conversion as a failure.

Logic flow
----------

Thin setup margin on the outputs
   Buffers of buf_2 drove the 114 fF output loads, and the setup slack at the slow corner was only 0.169 ns with the kit's max RC rules, which the flow's own extraction does not use. The flow now repairs setup to 0.4 ns.

Clock tree power
   The flow's default tree of clkbuf_16 drew 53 uW of the logic's 191 uW. The tree was then built from clkbuf_2 and clkbuf_4, and the logic's current fell from 106.3 uA to 93.8 uA. Since the clock gates came in, the clock network is built by hand, as the next notes describe.

A clock inverter beside every register
   Synthesis mapped the falling-edge registers to rising-edge flip-flops behind one clock inverter, and the flow's clock repair cloned that inverter beside each of the 51 registers. The rising-edge flip-flops are now excluded, so synthesis takes the kit's falling-edge flip-flop with its reset tied off, and the current fell to 81.6 uA.

Slack read in seconds
   ``sta::worst_slack_cmd`` returns seconds, so every slack printed as 0.000. The timing script now uses ``sta::worst_slack``.

No arrival property on a path
   OpenROAD has no arrival property on a timing path, and asking a path for its endpoint clock pin crashed it. The latest output is now the 3 ns budget less the worst slack on the outputs to the analog top.

Outputs late behind the clock gates
   With the gates in place, CTS put a root buffer and two leaf buffers behind every gate and a chain of about 20 delay buffers before the free-clock registers to balance them. The outputs to the analog top arrived 4.29 ns after the falling edge at the slow corner, against 3 ns, and the tree drew 60 of the logic's 135 uW at 2 MS/s. ``flow/clock_network.tcl`` now builds the clock network before CTS, with the gates' inverter on the clk port, one clkbuf_1 for the free-clock registers and a dlclkp_4 first gate, and tells CTS to skip every clock net.

Gated nets buffered after all
   ``set_cts_config -skip_nets`` ignored nets given by escaped names such as ``weight\[8\].weight_clock`` without a message, and CTS still buffered them. The script now passes net objects taken from the gates' GCLK pins.

Buffer names changed by the tool
   ``insert_buffer`` appends a number to the buffer and net names that it is given, so a later lookup by the given name found nothing. The script takes the new net from the instance that the command returns.

Hold buffers on the step counter
   With a dlclkp_1 first gate behind a clkbuf_2, the gated clocks arrived late against the free clock, and the flow put twelve hold buffers on the step bits (about 5 uW). The clkbuf_1 on the free clock and the dlclkp_4 first gate bring the two sides together, and only the hold buffer on rst_n remains.

Resizer stopped by excluded buffers
   Excluding buf_12, buf_16 and clkbuf_16 stopped global placement with "RSZ-2008 wire step options empty". The exclusion was dropped.

A clock inverter for every gate
   A trial with one level of gates, each on the clk port through its own inverter, had the inverter cloned ten times, once beside each gate. The design keeps one first-level gate behind one inverter.

An untimed speed input
   Once ``slow`` reached the logic, the timing script's ``check_setup`` reported an input port without an input delay and stopped. ``slow`` is asynchronous and enters through its synchronizer, so the SDC gives it an input delay of 0 and a false path from the port.

A ripple step counter drew more
   A step counter with each stage clocked by the one before cut the registers' clock power by 2.8 uW, but the current rose from 44.1 uA to 46.1 uA at 2 MS/s and from 17.5 uA to 19.3 uA at 250 kS/s. Synthesis decoded the frame's cycles straight from the stage outputs, so each drove 12 to 14 loads, the steps between stages put glitches into the decodes and the gates' latches, and the removal checks of the stages' asynchronous reset added about ten hold buffers on rst_n. In Icarus a plain asynchronous reset of the stages never fired, because the benches start rst_n low and it never falls, so the stages took the reset only while clk was high. The counter stays synchronous.

Lower halves taken from the other side
   Each lower half is always the complement of the other side's upper half, and taking it through an inverter saved 16 registers and brought the logic to 40.3 uA at 2 MS/s. The outputs would then no longer come straight from registers, and the co-simulation smoke test caught an output that changed at start-up without a clock edge. The registers stay.

Second speed
------------

Gate droop read in the falling edge
   adc_rate first read the boosted gate where sample crosses half the supply at the end of the long tracking phase, and gave a droop of 12.96 mV at tt. The gate has already begun to fall by then. The droop is now read 1 ns before that crossing, and is 2.95 mV at tt.

Comparator threshold inside the converter
   The input for adc_rate was first placed by the comparator offset of the bench (-0.05 mV at tt), and a sweep showed that it then lay within 0.2 LSB of a transition. Inside the converter the comparator decides 1 on residues down to -1.0 mV to -1.1 mV at every corner, because its kickback at the rising clock edge moves the floating top plates by 1.7 mV to 3.9 mV differentially and leaves 0.5 mV to 1.5 mV during integration. comparator_offset drives its inputs through 50 ohm and cannot see this. adc_rate takes its input (1.2016 V) from the sweep, at least 0.5 mV from every transition at the three corners. The model now takes its threshold from a staircase on floating top plates, with each frame's ten comparisons held on 5.4 pF, and that staircase reads -0.05 mV at every corner, the same as the driven bench. A comparison's kickback onto floating plates with a constant residue therefore leaves no threshold of its own, and the lean near full scale comes with the conversion's earlier comparisons, which one threshold cannot follow. The model's codes there stay within the model_distance target.
