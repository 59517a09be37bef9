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

Time step too small
   The delay deck stopped at 46.875 ns with "Timestep too small" on the enable source at a 10 ps step. A 5 ps step runs.

Offset threshold found before the staircase
   In one mismatch sample the SR latch started metastable from the operating point and resolved high at 1.2 ns, which was taken as the threshold. The flip is now searched only after 10 ns.

No data from ``.noise``
   A ``save`` list left ``.noise`` with nothing stored. The deck clears the saved vectors after the transient.

A late decision printed nothing
   The delay deck first printed each sign's decision time only when q moved before the clock fell, so a late decision would have left the row judged on the other sign alone. Both signs are now printed whatever they measure.

Sampling switch, drivers and DAC
--------------------------------

Main switch would not simulate
   An nfet_g5v0d10v5 at W of 20 um or 16 um with four fingers stopped with a fatal BSIM4 error ("Pclm negative") in one of the kit's bins. The switch is now 14 um in two fingers.

False overshoot in the overstress run
   Trapezoidal integration rang on the sample edges and read as up to 64 mV of overshoot. The overstress deck uses gear integration with 20 ps steps.

Internal phase below ground
   The switch's internal inverter output fell to -67 mV at the start of tracking, kicked through the 5 V pMOS from the capacitor to the gate. The inverter was made stronger.

Gate and cascode below ground
   On a full-scale input step the cascode of the gate pull-down reached -6 mV with 1 um pull-downs. These devices are now 4 um and 8 um.

1.8 V devices over 1.98 V
   At 1.98 V the internal inverter's output overshot vdd by about 7 mV each time sample rose and undershot ground by about 2 mV as it fell, which put its own devices and the two 1.8 V devices it drives just over 1.98 V. The overshoot is Miller coupling and did not shrink with sizing. The inverter, the bottom-plate grounding device and the gate pull-down are now g5v0d10v5 devices, and the overstress test holds every transistor to its own rating.

Bootstrap capacitor bottom plate below ground
   At the start of tracking the bottom plate of the bootstrap capacitor dips to about -0.45 V for a moment, which barely forward-biases the grounding device's drain junction. It is not fixed yet.

Stray file from ngspice
   ngspice writes ``bsim4v5.out`` into its working folder. The overstress test runs ngspice in ``build/tests``.

Converter
---------

Full scale lost to the top-plate parasitics
   With the input sampled on the whole top plate the DAC reaches only Ct/(Ct + Cp) of the span that the input took, about plus or minus 1.188 V at tt, so inputs at plus and minus 1.2 V would read as end codes. Weights 3 to 1, the LSB unit and the dummy now sit on a sub-array that samples no input and is joined to the top plate after sampling, which gives plus or minus 1.226 V at tt.

Join measured against a parameter
   The first join measurement in dac_dnl compared the join gate with ``{vdd/2}`` inside the control block, where parameters are not substituted, so the measure found nothing and the run gave no figure. The threshold is now half of the supply vector taken from the run.
