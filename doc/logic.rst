SAR logic
=========

The SAR logic (``albite_sar``, in ``rtl/albite_sar.sv``) runs the conversion frame, sets the bottom plates of both DACs and returns the result, at 2 MS/s or, with ``slow`` high, at 250 kS/s. Every register acts on the falling edge of ``clk``, most of them through a clock gate, and every output comes straight from a register. A 4-bit step counter walks through the 16 cycles of the frame. The decisions are not stored separately, because each one is already held in the level vectors. A P-side upper half is still at vrefp only when its decision was 0, so the result is read from ``level_p`` when the last decision arrives. This keeps the block at 56 registers and 11 clock gates.

Ports
-----

======== ========= ====== ======================================================================================
port     direction width  function
======== ========= ====== ======================================================================================
clk      input     1      32 MHz clock, the same pin that clocks the comparator
rst_n    input     1      synchronous reset, active low, sampled on the falling edge
slow     input     1      1 selects 250 kS/s, asynchronous to ``clk``
decision input     1      the comparator's SR latch output, 1 when top_p is higher
sample   output    1      1 closes both sampling switches (tracking)
enable   output    1      gates the comparator clock, 1 during cycles 0 to 9 of a conversion
level_p  output    17     bottom-plate levels of the P DAC, 1 selects vrefp
level_n  output    17     bottom-plate levels of the N DAC, 1 selects vrefp
data     output    10     result, MSB first (``data[9]`` is decision 0)
valid    output    1      1 for one cycle after the falling edge of cycle 9 of a conversion, when ``data`` is new
======== ========= ====== ======================================================================================

Frame
-----

At 2 MS/s a conversion takes one frame of 16 cycles of 31.25 ns, numbered from the first comparison. The comparator evaluates while the clock is high in cycles 0 to 9. The logic acts at the falling edge of each cycle as follows.

============== ==================================================================================
falling edge   action
============== ==================================================================================
cycle 0 to 7   decision n is applied to weight k = 8 - n (see below)
cycle 8        the LSB unit of the higher side falls to vrefn
cycle 9        ``data`` is loaded and ``valid`` set, ``enable`` cleared, both level vectors return
               to 17'h15555 and ``sample`` is set
cycle 10       ``valid`` is cleared
cycle 15       ``sample`` is cleared and ``enable`` set, half a cycle before comparison 0
============== ==================================================================================

Tracking therefore lasts cycles 10 to 15 (187.5 ns) at 2 MS/s. Since ``enable`` changes only on falling edges, the clock gate in the comparator never sees it change while the clock is high.

For weight k the upper half is driven by ``level[2k]`` and the lower half by ``level[2k-1]``. The sampling state is 17'h15555 on both sides, with every upper half and the LSB unit at vrefp and every lower half at vrefn.

========== ======================================== ========================================
decision   P side                                   N side
========== ======================================== ========================================
1          ``level_p[2k]`` falls to 0               ``level_n[2k-1]`` rises to 1
0          ``level_p[2k-1]`` rises to 1             ``level_n[2k]`` falls to 0
========== ======================================== ========================================

After comparison 8, ``level_p[0]`` falls on a 1 and ``level_n[0]`` falls on a 0. Comparison 9 switches nothing. An input beyond the DAC's reach gives the same decision every time and converts to code 0 or 1023, and the next frame follows as usual.

250 kS/s
--------

With ``slow`` high, each conversion frame is followed by seven idle frames. The step counter runs on through them, so they keep the 16 cycles of a frame, but ``enable`` stays low, ``sample`` stays high and both level vectors stay at 17'h15555 throughout. Tracking therefore lasts from the falling edge of cycle 9 of the conversion frame to the falling edge of cycle 15 of the seventh idle frame.

========================= ====================== =========================
figure                    2 MS/s, ``slow`` low   250 kS/s, ``slow`` high
========================= ====================== =========================
frames per conversion     1                      8
cycles per conversion     16 (500 ns)            128 (4 us)
tracking                  6 cycles (187.5 ns)    118 cycles (3.6875 us)
========================= ====================== =========================

``slow`` passes two registers, a synchronizer, before the logic uses it, and it takes effect only at the falling edge of cycle 9 of a conversion. There a 3-bit count of idle frames is loaded with 7 when the synchronizer's second register is high and with 0 otherwise. Each later falling edge of cycle 15 lowers a count above 0 by one, and the first one that finds the count at 0 ends tracking as in the frame table. The count is loaded nowhere else, so a change of ``slow`` never shortens a conversion or a tracking phase, and the first conversion at the new speed follows a full tracking phase and is valid.

The synchronizer takes the clock at the falling edges of cycles 7, 8 and 9 of a conversion, so the value used at cycle 9 is the one that the falling edge of cycle 7 took in, and the first register has a whole cycle to settle before the second one takes its value. A change of ``slow`` before the falling edge of cycle 7 of a conversion frame therefore sets the tracking phase that follows that conversion, and a later change, including one inside idle frames, sets the one after the next conversion.

``valid`` pulses once for each conversion at either speed, for one cycle after the falling edge of cycle 9. The idle frames give no ``valid`` pulse, and ``data`` holds its value through them until the next result.

Reset and start-up
------------------

The reset is synchronous to the falling edge, so ``enable`` still changes only while the clock is low and a reset cannot cut the comparator clock short. The clock must therefore run during reset, and the outputs are defined from the first falling edge with ``rst_n`` low.

================ =================
output           value in reset
================ =================
sample           0
enable           0
level_p, level_n 17'h15555
data             0
valid            0
================ =================

Reset places the step counter at step 7 of a frame with ``enable`` low. The two falling edges after release leave ``sample`` low so that the bootstrap capacitors charge, the third one starts tracking as at the end of a conversion, and the ninth sets ``enable`` half a cycle before comparison 0. No ``valid`` pulse comes from this first frame. A reset during a conversion returns to the same state and the same start-up.

Reset also clears the count of idle frames and the synchronizer of ``slow``. A reset in an idle frame therefore leads to the same start-up, whose tracking phase lasts 6 cycles at either speed. ``slow`` takes effect again at the end of the first conversion after release.

Clock gating
------------

Most registers change in only a few cycles of a frame, and none of the conversion registers changes in an idle frame. The logic therefore clocks all but the step counter and ``valid`` through 11 clock gates. One gate, the conversion gate, passes the clock through a conversion and at the frame boundaries only, and the other ten take their clock from it, so that a gate behind it passes an edge only where both are open.

============== ================== ================================================ ==========================================
gate           clock              open at the falling edge of                      registers
============== ================== ================================================ ==========================================
none           ``clk``            every cycle                                      step counter (4), ``valid``
conversion     inverted ``clk``   cycles 0 to 9 of a conversion, cycle 15 of       none, it clocks the ten gates below
                                  every frame, cycle 9 of the frame after reset
control        conversion clock   cycle 15, cycle 9 while ``sample`` is low        ``sample``, ``enable``, idle frame count (3)
data           conversion clock   cycle 9 of a conversion                          ``data`` (10)
weight k       conversion clock   comparison 8 - k and cycle 9 of a conversion     the four level bits of weight k, for k
                                                                                   from 8 to 2 (28 in all)
last weights   conversion clock   comparisons 7 and 8 and cycle 9 of a conversion  weight 1 and the LSB unit, three level bits
                                                                                   on each side (6), ``slow`` synchronizer (2)
============== ================== ================================================ ==========================================

The step counter must see every cycle. ``valid`` is set at cycle 9 and cleared at cycle 10, so a gate for it would have to open in both cycles. Nothing behind the conversion gate is clocked through tracking or an idle frame except at cycle 15, where the control registers end tracking or lower the count of idle frames. At cycle 9 only a conversion or the frame after reset changes anything, and ``sample`` is low in both, so the conversion and control gates stay closed at cycle 9 of an idle frame. Each of the other gates opens only in the cycles where its registers take a decision, load the result or return to the sampling state. The level vectors move only in a conversion, so the enables of the weights' gates and of the gate of weight 1 and the LSB unit, and the return of their registers to the sampling state, are qualified with ``enable``. These enables therefore stay still through tracking and the idle frames, where the latch of each of these gates is open. In the frame after reset the level vectors are already in the sampling state, and none of these gates opens at its cycle 9. The synchronizer of ``slow`` shares the gate of weight 1 and the LSB unit, because the logic reads it only at the end of a conversion. Every gate is also open while ``rst_n`` is low, so that the synchronous reset reaches every register.

The conversion gate runs on the inverted clock, so every gated clock rises at the falling edge of ``clk`` and each gated register still acts on that edge. A gate's latch is open while its clock is low and closes as its clock rises. For the conversion gate that is while ``clk`` is high. The latch of a gate behind it also stays open through any cycle in which the conversion gate is closed, and the gate's output then stays low with the conversion clock. Each enable is decoded from registers that changed at the previous falling edge and has nearly a whole cycle to settle before the latch closes, and since the latch holds while the gated clock is high, no change of an enable can shorten a clock pulse or add one.

The gate is the module ``albite_clock_gate`` in ``rtl/albite_clock_gate.sv``. In simulation it is a latch that is open while its clock is low and an AND of the clock with the latch's output, which is the function of the kit's integrated clock gate. Where ``SYNTHESIS`` is defined, as the flow's SystemVerilog front end defines it, the module is the cell ``sky130_fd_sc_hd__dlclkp_1`` instead, so that synthesis keeps the latch and the AND together in one cell, which the kit's Liberty marks as an integrated clock gate. Icarus and Verilator leave ``SYNTHESIS`` undefined, so the logic benches and the co-simulation use the model.

Co-simulation
-------------

The converter benches run the logic in ngspice through XSPICE's ``d_cosim`` model. ``make cosim`` builds ``build/cosim/albite_sar_cosim.so`` from ``rtl/albite_sar_cosim.sv``, ``rtl/albite_sar.sv`` and ``rtl/albite_clock_gate.sv`` with ngspice's ``vlnggen`` script and Verilator, in about 10 s. The rule fails and leaves no library if Verilator fails or if the generated port layout differs from the one below.

The wrapper exists because ``vlnggen`` orders the ports as Verilator does, by width class and not by declaration. ngspice's Verilator shim also tests output bits with a 32-bit mask and reads any port bit above 31 wrongly, so the 47 outputs are split into two ports of at most 32 bits. In the ``d_cosim`` instance each port's bits are listed from its most significant bit down, and ``out_high`` comes before ``out_low``, so the output list runs from bit 46 down to bit 0 of the vector below. Note that this is the reverse of the order that the port numbering suggests, and was checked in the smoke test through every level bit.

====== =============== ========================================
port   bits            signals
====== =============== ========================================
in     3, 2, 1, 0      ``slow``, ``decision``, ``rst_n``, ``clk``
out    46              ``valid``
out    45 to 36        ``data[9:0]``
out    35 to 19        ``level_n[16:0]``
out    18 to 2         ``level_p[16:0]``
out    1, 0            ``enable``, ``sample``
====== =============== ========================================

Here ``out[46:32]`` is the port ``out_high[14:0]`` and ``out[31:0]`` the port ``out_low[31:0]``. The instance and its bridges are written as follows, with the lists in full in ``tests/cases/sar_cosim_smoke.sp``.

.. code-block:: spice

   ainputs [clk rst_n q slow] [d_clk d_rst_n d_q d_slow] logic_input
   .model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

   alogic [d_slow d_q d_rst_n d_clk] [d_valid d_data9 ... d_data0 d_level_n16 ... d_level_n0
   + d_level_p16 ... d_level_p0 d_enable d_sample] sar_logic
   .model sar_logic d_cosim(simulation="build/cosim/albite_sar_cosim.so" delay=3n)

   aoutputs [d_level_n16 ... d_level_p0 d_enable d_sample] [level_n16 ... level_p0 enable sample] logic_output
   .model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

The ``delay`` parameter of ``d_cosim`` sets the time from an input event to the outputs that it changes (1 ns if left out). The routed logic must deliver ``level_p``, ``level_n`` and ``enable`` within 3 ns of the falling clock edge, so the benches set it to 3 ns. The input bridge adds its 10 ps and places the event at the first time step past the threshold, and the output bridge reaches vdd/2 half-way through its 200 ps ramp, so an output crosses vdd/2 between 3.11 ns and one time step later than the clock.

The library path is taken relative to the folder in which ngspice runs. The logic's supply current is not simulated here.

Verification
------------

``tests/test_sar_cosim.py`` runs the deck ``tests/cases/sar_cosim_smoke.sp`` in ngspice with the built library and no kit models. The deck presents the decisions of codes 718, 305 and 1023, one per comparison and 2 ns after each rising edge, and prints the three codes, the valid pulses and the delay from the clock to ``enable``. The test reads the digital events that the deck prints and checks the following.

================================== =========================================================
check                              requirement
================================== =========================================================
codes                              718, 305 and 1023, on three ``valid`` pulses
output events                      every one exactly 3 ns after a falling clock edge
frame                              ``sample``, ``enable`` and ``valid`` at the falling edges in the
                                   frame table, counted from reset release
level vectors                      the switching table after every falling edge
reset state                        outputs as in the reset table until tracking starts
clock to ``enable`` at vdd/2       3.11 ns to 3.17 ns
================================== =========================================================

The test fails when the library is missing or when ngspice reports an error or cannot load it. The self-checking logic bench, the reset test in Icarus and the place-and-route flow are described below.

Logic benches
-------------

Two Icarus Verilog benches check the logic on its own, without ngspice. Each compiles with ``iverilog -g2012`` together with ``rtl/albite_sar.sv`` and ``rtl/albite_clock_gate.sv``, and is a command bench of the sign-off configuration.

Self-checking bench
~~~~~~~~~~~~~~~~~~~

``tb/albite_sar_bench.sv`` closes the loop around the logic with a behavioural DAC and comparator. The DAC follows the equations of the Python model. The top-plate difference is the held input times the sampling gain, plus the attenuation times 1.2 V / 512 times the units switched away from the sampling state on the P side less those on the N side. The comparator decides at each rising edge of ``clk`` while ``enable`` is high and holds its decision otherwise, as the SR latch does.

============================ ===========
model parameter              value
============================ ===========
sampling gain                1.012
attenuation                  0.985
comparator offset            +1.3 mV
decision delay after clk     1.5 ns
============================ ===========

The expected codes come from a separate reference, a plain successive-approximation loop over the weights of 256 to 2 LSB and the LSB unit with the same gain, attenuation and offset. The bench finds every code transition of the reference by bisection and places each test input at the centre of its code, half an LSB from either transition.

The plan first converts all 1024 codes at 2 MS/s, visited in steps of 389 codes so that consecutive frames differ widely, and the inputs of +1.25 V, -1.25 V, +1.5 V, -1.5 V, +2.0 V and -2.0 V, which must give 1023 and 0. One further conversion is cut by a reset that goes low during its fourth comparison, while ``enable`` is high, and the conversions after it must be right again.

The rest of the plan drives ``slow``, which the bench changes a quarter period after a falling edge so that the next falling edge takes it in. Four conversions run at 250 kS/s. Then, for each of the 16 steps of a frame, ``slow`` rises at that step of one conversion frame and falls at the same step of the next conversion frame, and a conversion at 2 MS/s follows. Next, for each of the seven idle frames, ``slow`` rises in cycle 2 and falls in cycle 12 of a conversion frame, which is therefore followed by idle frames, and rises again inside the chosen one of them. The next conversion runs at 250 kS/s as well, and ``slow`` falls inside the same idle frame after it. Each idle frame takes its own steps for the two changes. Last, a reset goes low in cycle 5 of the fourth idle frame with ``slow`` high, and three conversions follow. The inputs after the first 1024 codes continue in steps of 389 codes.

Outputs change only on falling edges, so the bench judges each cycle a quarter period after its falling edge. The checks apply at either speed and through the idle frames. The bench expects a tracking phase of 118 cycles after a conversion whose falling edge of cycle 7 found ``slow`` high, and of 6 cycles after any other conversion and in the start-up.

======================================= ==============================================================
check                                   requirement
======================================= ==============================================================
codes                                   each conversion gives the reference's code, and every code
                                        from 0 to 1023 is converted right at least once
tracking                                ``sample`` high for the expected 6 or 118 cycles, and low as
                                        soon as they have passed
comparisons                             ``enable`` high for 10 rising clock edges, rising as ``sample``
                                        falls and falling as ``sample`` rises
clock phase                             ``sample``, ``enable``, ``level_p``, ``level_n`` and ``data``
                                        change only while ``clk`` is low
sampling state                          ``sample`` and ``enable`` never high together, and both level
                                        vectors at 17'h15555 whenever ``sample`` is high
result                                  one ``valid`` pulse a conversion, one cycle long and rising
                                        with ``sample``, and none in the start-up or an idle frame
data held                               ``data`` changes only as ``valid`` rises, so it holds through
                                        tracking and idle frames, and it is 0 from reset to the first
                                        result
reset state                             outputs as in the reset table at every falling edge in reset
start-up                                no ``valid`` pulse from a conversion that the reset cut,
                                        ``sample`` low for two cycles after release and rising at the
                                        third falling edge
planned resets                          ``enable`` high as the reset in a conversion goes low, and
                                        ``sample`` high with ``enable`` low as the one in an idle
                                        frame does
plan                                    every change of ``slow`` and every reset made at its planned
                                        frame and step
unknown outputs                         no output bit x or z after the first reset
======================================= ==============================================================

Each failed check prints one line with the time, the check, and what was expected and seen. The bench ends with the number of conversions that followed idle frames, ``conversions = N`` and, as its last line, ``failures = N``. A watchdog stops a run in which no tracking phase starts for 12 frames, with an error, so a hung frame makes the command exit non-zero. The sign-off row ``logic_bench`` holds the failures to 0.

Reset test
~~~~~~~~~~

``tb/albite_sar_reset.sv`` shows that the reset defines every output in Icarus, where registers start unknown. Nothing in the logic or the bench initialises them, and the bench stops with an error if any output is known before the first clock edge, since a register that starts known would hide a missing reset. The clock runs throughout, because the reset is synchronous. ``rst_n`` stays low for three falling edges while ``decision`` is x, as the latch is at power-up, and ``slow`` is x too. After release ``decision`` follows a fixed pseudo-random sequence and ``slow`` takes the next bit of a fixed 16-bit pattern every 37 cycles, so that its changes fall at different steps of the frame. The bench reads all 47 output bits 0.1 ns after each clock edge of the next 642 cycles, which cover the two start-up cycles and conversions at both speeds with their idle frames. It stops with an error if no tracking phase lasted longer than a frame, since the pattern would then have reached no idle frame.

The bench prints ``unknown_outputs = N``, the number of output bits that were x or z at any of those edges, and names each of them. The sign-off row ``logic_reset`` holds it to 0. With the reset of ``data`` removed, the test counts the 10 bits of ``data``.

Icarus takes an unknown condition in an ``if`` statement as false, so a register left without reset can leave the outputs known but wrong. With the reset of the count of idle frames removed, this test passes, and the self-checking bench fails through its reset in an idle frame. With the reset of the step counter removed, this test counts only ``valid`` and stops because tracking never starts, and the self-checking bench fails as well.

Running the benches
~~~~~~~~~~~~~~~~~~~

From the project's root, ``signoff sim signoff/albite.toml logic_bench`` and ``signoff sim signoff/albite.toml logic_reset`` run the two benches. No process corner bears on them, and each runs once. The same commands by hand are as follows.

.. code-block:: sh

   iverilog -g2012 -o build/logic_bench.vvp tb/albite_sar_bench.sv rtl/albite_sar.sv rtl/albite_clock_gate.sv
   vvp -n build/logic_bench.vvp
   iverilog -g2012 -o build/logic_reset.vvp tb/albite_sar_reset.sv rtl/albite_sar.sv rtl/albite_clock_gate.sv
   vvp -n build/logic_reset.vvp

On this revision the self-checking bench prints ``conversions = 1109``, of which 35 followed idle frames, and ``failures = 0``, and the reset test prints ``unknown_outputs = 0``. The two runs of ``signoff sim`` take 2.3 s and 0.8 s.

The planted fault ``tests/faults/sar_weights_swapped.patch`` transposes the comparisons that set weights 2 and 3. The self-checking bench then finds 551 wrong codes, leaves 512 of the 1024 codes never converted right and prints ``failures = 552``, and the sign-off's fault check requires that it fails the row.

Place and route
---------------

The logic goes through the stock OpenROAD-flow-scripts flow on the sky130hd platform. ``flow/config.mk`` is its design configuration and ``flow/albite_sar.sdc`` its constraints. ``flow/run.sh`` runs the flow, times the routed block at each corner alone, records the switching activity of real conversions and prints the figures. The sign-off bench ``logic_flow`` runs it once in its own folder, and by hand it works in ``build/logic_flow``. It takes about 90 s on two cores.

============================== ===================================== ==============================================================
setting                        value                                 reason
============================== ===================================== ==============================================================
SYNTH_HDL_FRONTEND             slang                                 SystemVerilog source
CORE_UTILIZATION               40, aspect ratio 1, margin 2 um
OR_SEED                        1                                     the flow's only seed, so every run gives the same layout
CORNERS                        slow fast                             setup and hold are repaired at both corners
SLOW_LIB_FILES                 sky130_fd_sc_hd__ss_n40C_1v60         the cold ss file gives later outputs than the hot one
FAST_LIB_FILES                 sky130_fd_sc_hd__ff_n40C_1v95         the cold ff file gives less hold slack than the hot one
HOLD_SLACK_MARGIN              0.1 ns                                covers the 30 mV from the file's 1.95 V to 1.98 V
SETUP_SLACK_MARGIN             0.4 ns                                margin against the kit's max RC rules, which the flow's own
                                                                     extraction does not use
PRE_CTS_TCL                    ``flow/clock_network.tcl``            the clock network is built by hand, and CTS adds no buffer
DONT_USE_CELLS                 adds dfxtp and dfxbp                  synthesis takes the falling-edge dfrtn with its reset tied off,
                                                                     and no clock inverter is cloned beside each register
============================== ===================================== ==============================================================

The clock ``clk`` has a period of 31.25 ns, and the clock is propagated once the clock network is built. ``flow/clock_network.tcl`` builds that network before CTS and tells CTS to leave every clock net as it is. The inverter of the gates hangs on the ``clk`` port itself, so no buffer delays the outputs to the analog top, and it and the conversion gate are sized up to clkinv_2 and dlclkp_4 there, since the resizer leaves clock cells alone. The five free-clock registers take the clock through one clkbuf_1 of their own, so the port drives two cell inputs only. Left to itself, CTS put a root buffer and two leaf buffers behind every gate and a chain of delay buffers before the free-clock registers, which drew 60 of the 135 uW at 2 MS/s. The outputs to the analog top have an output delay of the period less 3 ns from the falling edge, so their slack is what is left of the 3 ns that the DAC settling budget allows, with the tree included. Every delay carries a derate of 0.95 early and 1.05 late.

================================= ========== ========== ======== ==================================================
port                              edge       max (ns)   min (ns) origin
================================= ========== ========== ======== ==================================================
decision                          rising     3.0        0        comparator latch, settled within the comparator's
                                                                 decision-time limit
rst_n                             falling    15.625     0        microcontroller, half a period
data, valid                       falling    15.625     0        microcontroller, half a period
level_p, level_n, enable, sample  falling    28.25      0        analog top, 3 ns after the falling edge
================================= ========== ========== ======== ==================================================

Each output drives its real load. An input's capacitance is the charge it draws over a 0 to 1.8 V step in ngspice at tt, divided by 1.8 V, on the cell's extraction: 4.1 fF for a driver, from driver_settle, whose step comes from a register-sized stage, and 18.1 fF for a bootstrap switch and 8.9 fF for the sub-array switch, from leaf_idle's 100 ps steps, and 4.1 fF for the comparator's ``enable``. Every output to the analog top also runs 0.5 mm across the DAC at the 0.215 fF/um of met3, the platform's most capacitive routing layer, which adds 107.5 fF.

=============================== ============================================================= ==========
ports                           load                                                          fF
=============================== ============================================================= ==========
level_p, level_n [16:15]        16 drivers and the wire                                       173.1
level_p, level_n [14:13]        8 drivers and the wire                                        140.3
level_p, level_n [12:11]        4 drivers and the wire                                        123.9
level_p, level_n [10:9]         2 drivers and the wire                                        115.7
level_p, level_n [8:0]          1 driver and the wire                                         111.6
sample                          two bootstrap switches, the sub-array switch and the wire     152.6
enable                          the comparator's clock gate and the wire                      111.6
data, valid                     a microcontroller input and its wire                          10
=============================== ============================================================= ==========

Each corner is timed alone in its own OpenROAD session, with its own Liberty file, the SDC, and parasitics that OpenRCX extracts from the routed block with the kit's rules (max for the slow corner, min for the fast one). The supply current is OpenROAD's power report at the typical Liberty and 1.8 V with the nominal rules, divided by 1.8 V. Its activity comes from ``flow/albite_sar_activity.sv``, which runs the routed netlist in Icarus with the kit's cell models and checks each code. It records 16 conversions of a sine at each speed, which are 16 frames at 2 MS/s and 16 whole periods of 128 cycles at 250 kS/s. The cell models delay only the registers, so the recording holds no glitches and the current is a lower bound.

The run of ``signoff sim signoff/albite.toml logic_flow --corner tt`` on this revision prints the following.

============================= ========= ====================================================
figure                        value     requirement
============================= ========= ====================================================
route_violations              0         0
setup_slack_slow_ns           0.086     at least 0
hold_slack_slow_ns            0.558     at least 0
setup_slack_fast_ns           2.072     at least 0
hold_slack_fast_ns            0.183     at least 0
output_arrival_slow_ns        2.914     at most 3, after the falling edge at ``clk``
output_arrival_fast_ns        0.928     at most 3, after the falling edge at ``clk``
logic_current_fast_ua         43.3      design target of at most 40, at 2 MS/s
logic_current_slow_ua         15.5      design target of at most 12, at 250 kS/s
logic_cells                   309
logic_area_um2                6349.8
============================= ========= ====================================================

The latest output is the LSB unit's level on the P side, ``level_p[0]``, at the slow corner, whose register takes the clock 1.34 ns after the port through the inverter and two gates. The cell count leaves out fill and tap cells. It holds the 56 registers, 5 falling-edge dfrtn on the free clock and 51 dfrtp behind the gates, with a tie cell each for their unused reset, and the area is that of the core. The power report divides by OpenROAD's own groups as follows.

=============================================== ============ ==============
group                                           2 MS/s (uW)  250 kS/s (uW)
=============================================== ============ ==============
sequential                                      22.1         11.6
combinational, output buffers included          36.9         9.4
clock                                           19.0         6.9
total                                           78.0         28.0
=============================================== ============ ==============

With the resized drivers each level port's load fell by 2.3 fF a driver, and the current at 2 MS/s fell from 44.0 uA to 43.3 uA. Both design targets are missed, as ``signoff/pending`` records. At 250 kS/s most of what is left runs in every cycle of the idle frames, the step counter and ``valid`` with their clock buffer, the counter's increment and decodes and the conversion gate with its inverter.
