Design failures
===============

Each failure met while the circuits were designed, with its cause and the fix that stands in
the sources now. The first cut's entries come first, then those of the second cut, which made
the SAR, the DAC update and the loop filter fast enough for every corner. Every figure here comes from the schematic, in runs made while
designing: the named bench under ``signoff sim`` at the corner given, or a plain ngspice deck
of the same blocks. Behavioural figures come from ``scripts/loop_design.py`` and say so. The
signed figures are those of the README, from the CI run.

Loop design
-----------

The first NTF search gave coefficients with no real integrator time constants
   The search chose the NTF with the least in-band noise at an out-of-band gain of 3, but a
   cascade of two integrators with a direct path realises only loops with k1^2 >= 4 k0 k2, so
   ``scripts/loop_design.py`` stopped with no solution. The search now keeps only NTFs that meet
   that condition with 5 % to spare.

The first whole loop limit-cycled
   With an ideal sampled quantizer in place of the PSQ core, the transistor loop filter and DAC
   swung between the end codes at about fs/5, and from a saturated start never settled. The
   integrators' own settling (about 0.5 ns on x1 and 1 ns on y) and the DAC's 0.4 ns after CLKD
   add delay that a loop designed for an out-of-band gain of 3 and a bare half-period delay does
   not tolerate. The behavioural loop in ``scripts/loop_design.py`` now carries these lags and
   the DAC delay, the NTF is held to an out-of-band gain of 2, and k2, k1 and k0 are matched for
   a loop delay of 0.66 T. The passives moved to C1 = 1.995 pF, C2 = 0.675 pF and
   Cff = 0.870 pF.

First integrator and OTA1
-------------------------

OTA1's output common mode was wrong, and the OTA latched at ss_cold
   A fixed share of the first-stage load came from a separate NMOS diode whose mirror ratio was
   off by a narrow-width effect (239 uA against 175 uA). At ss_cold the tail left saturation, so
   the fixed loads took more current than the pair supplied. Every load is now driven by the
   CMFB, and the mirrors are built from matched unit fingers.

Halving the CMFB sense moved the common mode
   The sense was halved for phase margin, and x1's common mode rose 49 mV at ss_cold. That
   starved OTA2's tail, raised y's common mode by 72 mV and took the OTA2 common-mode margin to
   43 degrees. The error amplifier is now a replica of the input stage (same length, current
   density and gate voltage), so its tail loses current as the main tail does, and the load is
   split 1:3 between its two diodes to halve the common-mode gain instead.

OTA1 bandwidth was 303 MHz at ss_hot
   gm falls at 85 C and the tail current falls at 1.08 V. The Miller capacitors went from
   1.56 pF to 1.2 pF, which cost margin at ff_cold (55.6 degrees), so Cz = 80 fF was added
   across Rz.

The gm/ID tables understate the gate capacitance
   The fT column used the model's intrinsic gate capacitance without overlap. A 160 um x 0.13 um
   PMOS shows 184 fF in an AC run against 54 fF from the table, so the virtual-ground
   capacitance is near 290 fF rather than 100 to 200 fF. ``scripts/gmid.py`` now adds both
   overlap capacitances (the table gives 201 fF for that device), the loop benches measure the
   virtual-ground capacitance directly, and Cz is sized against it.

The common-mode loop phase wrapped
   The open common-mode loop has right-half-plane poles (a path through the tail and C1), so the
   unwrapped phase read +237 degrees at crossover. The benches wrap the phase to +-180 degrees
   before they take the margin.

Second integrator and OTA2
--------------------------

y reached the coarse strobe with a third of each DAC step still to come
   OTA2 had 406 MHz with its network load and a 0.45 pF Miller capacitor, so the closed
   integrator settled with about 0.8 ns plus a slow tail, and the DAC step lands only 1.15 ns
   before the coarse strobe. The modulator run showed 110 mV of coarse-to-fine drift at tt. The
   input pair now runs at a 400 uA tail, the output stages at 860 uA per side and the Miller
   capacitor at 0.15 pF with 150 Ohm, for 1.46 GHz. The direct step is within about 1 % of the
   ideal after 0.4 to 0.6 ns at tt. A steady 4 to 5 % error from the finite gain and bandwidth
   remains (``integrator2_step``).

The common-mode loop lost its margin after the current scale-up
   The larger mirror raised the common-mode loop gain and pulled the cmc pole in, to 38.8
   degrees at tt. The CMFB now runs at 80 uA with 40 uA diodes, and the first-stage loads are
   split 2:3 between cmdump and cmc, which also brings the output common mode to 588 mV.

Coarse comparator
-----------------

Kickback made an offset of over 100 mV on the outer thresholds
   The first StrongARM had one clocked tail under both input pairs. The pairs' channel charge
   formed and collapsed at every strobe, and y (200 Ohm) and the ladder taps (about 1.5 kOhm)
   recovered from it differently, which gave -158 mV on bare ladder taps and +105 mV with three
   comparators on one ladder. The pair sources now sit on VSS and the clock switches the drains,
   which holds the offset between -4 and +10 mV in every setup tried.

The decision took 1.1 ns at ss_cold
   At a 0.54 V common mode and -40 C the L = 0.13 um devices barely conduct. The input and latch
   NMOS now use L = 0.5 um, where the threshold is about 0.16 V lower, and the latch PMOS 0.3 um.
   The worst decision is now 0.75 ns.

The latch remembered the last decision
   Smaller reset devices left 0.6 to 4 mV of hysteresis, which also made the delay look short. A
   1 um equalising PMOS now joins the latch nodes during reset.

The offset was 43 mV at 3 sigma
   The L = 0.13 um latch PMOS gave 7.4 mV sigma, mostly from length mismatch. At L = 0.3 um the
   figure is 22.6 mV.

Feedback DAC
------------

The sink lost saturation at one slow corner or the other
   The first cascode bias left the sink 4 mV short of saturation at ss_cold, and the correction
   pushed the sink cascode into triode at ss_hot. The NMOS cascode bias diode is now
   W = 0.7 um, L = 2 um, which leaves at least 26 mV at every corner.

The switch needed 0.72 V at ss_cold
   With its body at VDD the switch left 10 mV for the cascode. The switch pair now has its own
   n-well tied to the common source, the switch width went from 2 to 1 um, and each virtual
   ground carries 70 fF of DAC instead of 100 fF.

The DAC updated 0.52 ns after CLKD, and Iu varied 3.6 %
   The clock buffer was too weak, and the bias mirror fingers were 1 um x 1 um. With a larger
   buffer the update is 0.41 ns at tt, and with 2 um x 2 um fingers Iu varies 1.8 % (1 sigma).

PSQ quantizer
-------------

A PMOS-input StrongARM took 1.3 ns to decide at ss_cold
   Its latch sat metastable at VDD/2, where the NMOS and PMOS thresholds add up to about 1.04 V
   at -40 C. The SAR comparator is now an integrating PMOS preamplifier driving an NMOS latch
   with L = 0.3 to 0.5 um, whose threshold is 0.31 V at ss_cold against 0.43 V at 0.13 um. It
   decides in about 0.4 ns at tt.

A double-tail latch decided on its own mismatch
   Its holding PMOS were weaker than the latch tail, so the latch resolved before the
   preamplifier did, and the offsets exceeded 50 mV in mismatch runs. The topology was dropped.

A plain CMOS switch was nearly off at mid-rail at ss_cold
   It measured 107 to 173 kOhm um at 0.54 V. The array now samples y on the bottom plates, so
   the switches' charge lands on driven plates, with NMOS at L = 0.3 um for the lower threshold,
   and the top plates reset to VREFN.

Every threshold fell half an LSB off
   Bottom-plate sampling with 19 units per side puts the thresholds on half LSBs. A 20th unit
   samples y with the rest and is held at -1 while converting, and VREFP - VREFN is 10 LSB
   (0.75 V), independent of the top-plate parasitics.

The operating point failed at ss_cold
   Nodes held only by off transistors at -40 C stopped the solver. Both quantizer benches set
   rshunt to 1e12 Ohm, which costs about 1 pA.

The preamplifier remembered the last decision
   With a 1 um reset its outputs stayed near 0.45 V between decisions and biased the next one.
   The reset is now 4 um with an equaliser.

The comparator restarted before the array had settled
   Faster restart paths decided before the array reached the new trial. The clock now restarts
   one gate after valid falls, which works at tt and ff_cold without an explicit margin.

The SAR comparator's offset is 7.5 mV at 3 sigma (open)
   Length mismatch of the input pair dominates. L = 0.3 um in four separate fingers per side
   gives a sigma of 2.35 mV. A lower-current pair reached 1.6 mV but then missed CLKD even at
   tt. The second cut below carries this on.

The SAR misses CLKD at the slow corners (open)
   Each SAR cycle is about 10 FO4 delays, and FO4 is 73 ps at tt and 115 ps at ss_cold, against
   a plan that assumed about 5 FO4 (0.6 ns) a cycle. At ss_hot and ss_cold no period finishes
   its third decision before CLKD, which gives 14 wrong codes in the redundancy bench, and at tt
   the periods 0.1 mV from a first-step threshold miss it too. A faster comparator and a less
   serial sequence are needed. The second cut below carries this on.

Whole modulator
---------------

The whole modulator took over an hour of CPU at one corner (open)
   The quantizer brought the modulator to about 690 transistors, and the run took over 2 s of CPU
   a nanosecond with the sparse solver at reltol 1e-4, so the first run through signoff timed
   out at 30 minutes. The modulator deck now uses KLU at reltol 1e-3, which halves the time, and
   the bench may take 100 minutes. The 20-minute aim stays in ``signoff/pending``.

The modulator's figure script stopped on a missing CPU time
   The script read the CPU time from an ngspice ``rusage`` line, which the run log under
   signoff does not carry, so the first CI run gave no modulator figures at all. The script no
   longer reports CPU time, and the 50 minutes a corner quoted in the README come from the
   process accounting of that CI run.

Second cut: feedback DAC
------------------------

The switch gates floated while CLKD was low
   The first clocked pull-down driver had no static path on its gate nets. The operating point
   left them at 0.54 V and the bias then settled for microseconds, so code 0 read -21.4 Iu
   instead of -19.1. A 1 um NMOS keeper on each gate, driven by the other gate, now holds the
   on gate low.

CLKD feedthrough drove the on gate below ground
   Without the keeper, each falling CLKD edge dumped the clocked device's charge onto the
   floating low gate, which reached -0.09 V in a four-unit segment and -0.25 V in the one-unit
   segment. The keeper holds it now, and the remaining dip is 20 to 45 mV.

Latch changes reached the switch gates
   With the latch-gated devices next to the gate net, a data change while CLKD was low kicked
   the on gate through their gate-drain capacitance, a 7.7 Iu peak in the virtual-ground
   current. The CLKD device now sits at the gate net and the latch device at the rail, and the
   latches open two gate delays after CLKD falls.

The setup time at ss_cold was 0.30 ns
   The latch pull-up was two 2 um PMOS in series, which took about 250 ps to raise a 25 fF
   latch node at 1.08 V and -40 C. At 4 um, with a stronger latch-clock buffer, the setup is
   0.21 ns against the 0.34 ns that the quantizer's 4.2 ns leaves before CLKD.

A wide interlock PMOS slowed the update
   The pull-up PMOS gated by the other switch gate loads that gate. At 5 um it added 15 to
   30 ps to the update, so it is 3 um.

Second cut: loop filter
-----------------------

The virtual-ground pole held back the direct path
   About 300 fF per side on the first virtual ground (input pair and DAC) with R1 in parallel
   with Rz put a pole near the Rz loop's crossover, so even with more OTA1 bandwidth only 60 to
   70 % of a DAC step was in by the strobe at ss_hot. OTA1's pair went from 160 to 96 um, Cc
   from 1.2 to 0.5 pF with a 300 Ohm zero resistor at the ff_cold crossover, and Cz to 50 fF.

The quantizer and DAC stand-ins were too small
   The loop benches loaded y with 250 fF and the virtual grounds with 70 fF. Measured from the
   quantizer's charge on a y step and from an AC probe on the DAC, the loads are 610 fF and
   100 fF per side, and the benches use those now.

The OTA2 common-mode margin was 45 degrees at ss_cold
   At 1.08 V and -40 C OTA2's tail left saturation and C2 coupled the output common mode back
   into the pair. A shorter pair gave 31 to 34 degrees and stopped y. Doubling the pair width
   lowers its VSG and gives 53.7 degrees.

The CMFB replica fell out of step with the resized input pair
   Shrinking OTA1's pair without its CMFB replica moved x1's common mode by 14 mV at ss_cold,
   enough to stop OTA2, whose pair sat at its headroom edge. The replica now uses three fingers
   of the input device.

A reset across each C2 drove OTA2's common mode to the rail
   Each C2 holds the step from VCMI to VCMQ, so shorting it forced OTA2's pair to VCMQ. The
   reset now shorts yp to yn and sump to sumn.

OTA1's common-mode margin was 44.3 degrees at one crossing
   In the crossings run (``doc/crossings.rst``) the common-mode loop of OTA1 had 44.3 degrees at
   ss, 1.08 V and -40 C with the fast passives, against 45. There the tail transistor has about
   60 mV across it and acts as a resistor, and through it and C1 the amplifier's own common mode
   pushes against the loop. The fast resistors add 22 % of bias current and the fast capacitors
   take phase. Sense capacitors of 200 fF in place of 100 fF give 47.9 degrees there and cost
   about 1 degree of differential margin (``ota1_loop`` at the four corners and the eight
   crossings). 150 fF gave only 46.8 degrees, and 400 fF left 55.0 degrees of differential
   margin at ff_cold.

A reset across C1 left a second stable state
   With C1 shorted, x1 reaches OTA1's pair through Rz, and a supply ramp with the reset closed
   ended with x1 at VDD and the pair cut off at every corner. A 2.5 kOhm pull-down on each
   virtual ground mended the ramp, but at ss_cold the operating point of the loop with the DAC
   attached still settled with x1 at 1.06 V and the virtual grounds at 0.56 V, where the pair
   has no headroom. With 1 kOhm the virtual grounds stay below 0.3 V even with x1 at VDD, so
   that state no longer exists, and the loop bench starts from its operating point at every
   corner with no initial condition.

The DAC bias could rest with no current
   With x1 no longer forced, the ss_cold operating point of the loop bench came up with the DAC
   switching no current at all. The cascode bias vbnc comes from a copy of the unit source, whose
   gate vbp comes from a mirror cascoded by vbnc, so the loop also has a state with every device
   off. A 0.15 um / 20 um PMOS from VDD now keeps about 0.2 uA in the vbnc diode, 3 % of its
   current.

The whole modulator's operating point does not converge at ss_cold
   With both repairs above the operating point of the whole modulator at ss_cold failed in gmin
   and source stepping, with or without rshunt and with a nodeset on x1. The modulator bench
   therefore gives the loop filter its reset state (x1 at VCMI, y at VCMQ) as an initial
   condition, as a convergence aid rather than to avoid a circuit state.

Second cut: PSQ quantizer
-------------------------

The self-timed comparator reset on the latch's common-mode droop
   The first reset came from a NAND of the latch nodes whose PMOS were sized for speed, so it
   switched near VDD - |Vtp|, and both latch nodes droop that far before they part. For inputs
   of a few millivolts the reset began before the decision, and step 2 read "below" with +4 mV
   on the top plates. The reset now comes from output inverters with NMOS twice the PMOS
   (switching below about 0.4 V) through a NOR, and the PMOS cross pair is 2 um wide.

A step captured the previous decision
   Steps were first armed when the comparator's valid NAND fell. Its threshold lay above that
   of the output inverters, so a step could open while the previous output was still high, and
   at y = +2 mV the code came out two LSB low. The arming PMOS stacks now take both comparator
   outputs themselves.

Fine steps read short before the array had settled
   The comparator restarted about two gates after a capture, while the f1 bottom plate was
   still moving, so the f1 step read about 13 % short and f2 about 2 % short. The fine drivers
   are 4 um a unit, and the step-1 capture stack 8 um.

The redundancy bench's levels drifted once y came through the second integrator
   Driven open loop through R2 and Cff, each level of y is the sum of every earlier x1 pulse, and
   OTA2's 47.6 dB of DC gain makes the integrator leak, so the strobe levels missed their targets
   by up to 20 mV and the drift ramps fell short by OTA2's lag. The bench now runs twice: the
   first pass measures every strobe level and drift, and the second corrects each pulse, which
   leaves 2 to 10 mV (``setup_error_mv``).

The timing search lost thresholds away from 0 V
   ``vector(n)`` in ngspice holds 0 to n - 1 rather than zeros, and the search compared offsets
   exactly against its range limits, so rounding dropped most thresholds. The vectors are
   cleared explicitly and the limits carry a 1 uV margin.

The timing search cost over 20 minutes of CPU a corner
   One period of the quantizer cost 13 s of CPU at reltol 1e-4, and the search needs over a
   hundred. The bench first ran KLU at reltol 1e-3 and stopped after three passes.

The timing search straddled almost no threshold
   Its guess came from the times at the two ends of the bracket, which differ mostly by the
   logic path taken rather than by the metastable term, so the guess sat at one end and the
   bracket narrowed from one side. Threshold 3 also lay 12 to 24 mV above ideal at tt, outside
   the first pass's 12 mV. The search now starts on the ideal threshold, steps out by 3, 12 and
   36 mV towards the side the code points to, bisects to 0.4 mV and then tries pairs 0.1 mV on
   either side, moving the pair up to four times.

Reltol 1e-3 gave wrong codes
   A 24-period deck at tt with y alternating between 525 mV and about 602 mV gave codes 16, 17
   and once 19 for identical 525 mV periods at reltol 1e-3, and 16 every time at 3e-4 and 1e-4.
   Thresholds found at 1e-3 differed from those at 3e-4 by up to several mV. The timing bench
   now runs KLU at reltol 3e-4 with trapezoidal integration, which gave the codes of 1e-4 for
   3.6 s of CPU a period against 7.4 s, within a budget of 155 periods.

The SAR still misses CLKD at the slow corners (open)
   The asynchronous loop of the second cut took 8 to 10 FO4 a step at ss_hot and ss_cold, and
   in the timing search periods there finished between 4.5 and 4.95 ns, some not by the SAR
   reset. The third cut below brings a normal step to about 0.75 ns at ss_hot (0.4 ns from a
   decision to the restart, half of it waiting for the array, and 0.32 ns for the decision),
   and in a short deck of the timing bench's clocks, searching seven thresholds and timing y
   0.1 mV on each side, the slowest period finished at 3.47 ns at tt, 4.39 ns at ss_hot,
   4.19 ns at ss_cold and 2.77 ns at ff_cold, with periods far from a threshold at about
   3.55 ns at the slow corners. A decision 0.1 mV from a threshold still takes 0.6 to 0.9 ns
   longer at the slow corners, because the latch nodes sit near mid-rail, where an NMOS and a
   PMOS threshold nearly add up to VDD at -40 C. A comparator that decides faster there, or a
   timeout that forces a near-threshold step, is the next step. This stays in
   ``signoff/pending``.

Third cut: SAR
--------------

A PMOS finger wider than about 12 um carried no more current
   In this kit one sg13_lv_pmos finger of 40 um carries less current than one of 10 um (0.39
   against 0.45 mA), so the 16 um single-finger capacitor drivers and comparator tail were far
   weaker than drawn. The f2 and f1 drivers are 24 um in four fingers and 12 um in two, and
   the tail two fingers of 8 um. The f2 step settles in about 200 ps after the decision at
   ss_hot, against 330 ps.

The step-3 flags drooped to 0.65 V
   With wider capture stacks, the comparator pulses of the earlier steps shared each flag's
   charge with the stack's inner nodes. Each flag is now held precharged by its own arm signal
   until its step is armed.

A shared arm pull-up raised arm3 early
   Charge stored on a shared node lifted arm3 while the comparator output was still high. Each
   arm has its own pull-up stack again.

The preamplifier and the latch remembered the last decision
   Clamps fighting a tail that stays on left the preamplifier outputs about 60 mV apart, and the
   latch sources were left 80 to 240 mV apart, so the last decision repeated. An equalizer on
   the preamplifier and a wider precharge and equalizer on the latch sources clear both.

The latch hung near mid-rail at ss
   Near a threshold both latch nodes sat at about 0.45 V for 90 to 200 ps at -40 C. Feedback
   PMOS driven by the internal outputs and an 8 um / 0.15 um latch pair cut a 0.1 mV decision
   at ss_hot by about 0.3 ns.

Both outputs rose together at ff_cold and tt
   Output inverters with a higher threshold let both outputs rise near a threshold, which gave
   partial pulses and codes away from the threshold at ff_cold. The outputs now come from a NOR
   latch behind low-threshold internal inverters, so only one can rise.

An earlier restart or start gave wrong codes at ff_cold
   Releasing the preamplifier one gate earlier gave wrong codes even in mid-code at ff_cold
   (-562.5 mV read as code 1), and a faster start path began the first decision before the
   coarse step had settled, which moved the +150 mV threshold by more than 8 mV and broke
   monotonicity. Both stay as they are.

The SAR comparator's offset is 7.3 mV at 3 sigma (open)
   Three attempts were made on the comparator of the second cut, from a baseline of 8.19 mV
   (30 samples at tt, the comparator alone with its top plates modelled): input fingers
   lengthened from 0.3 to 1.2 um gave 5.53 mV, the best, but four times the gate load on the
   top plates while timing is already missed; a latch of 8 um / 0.8 um with a 32 um / 0.4 um
   preamplifier load gave 10.36 mV; input fingers of 20 um / 0.15 um gave 8.31 mV. The offset
   is now read on the quantizer's own top plates where the comparator balances
   (``fine_match``), and the third cut gives a mean of 0.96 mV and a sigma of 2.12 mV there, so
   mean + 3 sigma is 7.32 mV. A preamplifier pair at lower overdrive is the next step. This
   stays in ``signoff/pending``.

Array steps read on the top plates spread more than the units (open)
   ``fine_match`` reads the top plates 30 ps before each answer of the SAR comparator and sizes
   each capacitor group from the steps. The f2 and coarse groups come within about 2 %, but the
   f1 group spreads with a sigma of 2.3 % over 30 samples, far more than two units of 0.4 %
   each, and its mean moved from +5.8 % at reltol 1e-3 to -2.8 % at 3e-4 and 1e-4 on the second
   cut. The reading holds either the f1 step still settling at the third decision or the
   comparator's own kickback, which differs from sample to sample. On the extracted core the
   array and the references still creep for more than 300 ps after each flag (seen at ss_hot
   in a short deck of the timing bench's clocks), and every redrawing of the SAR moved the
   readings although the units stayed the same: with the SAR's channels and front end redrawn
   the f1 mean went from 0.8 % to 6.1 % and the f2 group from -1.4 to 0.6 % to -2.02 to
   -0.26 % over 30 samples at tt. The readings follow the SAR's timing, and the rows that
   miss stay in ``signoff/pending``.

Drawn core
----------

Short pads and wire pieces broke the minimum area
   Via pads of 0.29 um and short column pieces on Metal2 to Metal4 failed the 0.144 um2 rule
   (M2.d to M4.d). Pads are 0.4 um square and wires at least 0.79 um long.

NMOS devices in a PMOS row were too far from a substrate tie
   The comparator's NMOS devices sat in its PMOS input row more than 20 um from any ptap (LU.b).
   They moved to the row's end above the NMOS row's ties, and the latch row's ties now run under
   the whole front end.

Interleaved array columns coupled the top plates
   With topp's and topn's units in alternate columns the two TopMetal1 strips stood 1.68 um
   apart, which gave 28 fF between the top plates and 67 fF on each. Each side's units now form
   one half under one merged plate, with a column of dummies between the halves, and the two
   plates couple by about 6 fF.

Stubs from both sides of a channel overlapped
   Where Metal2 stubs came into a channel from a row on each side, they could meet. The lower
   row's stubs change to Metal4 at the channel's edge. The first version left out that Via3,
   and LVS found the opens.

ntap and ptap pieces failed their implant rules
   ntap1 draws nBuLay, so it is drawn 1 um wide (NBL.a) in pieces 0.3 um apart so that the
   nBuLay merges, and ptap1 pieces stand 0.5 um apart (pSD.b).

Fingered devices made the extracted core three times slower
   The first drawing split wide devices into fingers, and Magic extracts each gate stripe as a
   device, so the extracted core had 611 transistors against 238 in the schematic and the timing
   bench took 24 minutes of CPU at tt against about 5. Every device is now drawn with exactly
   its ng stripes (304 extracted transistors, the schematic's sum of ng), and shorted dummies
   are drawn as poly alone, which Magic had extracted as 8 more transistors. ``fine_match`` then
   took 72 s of CPU on the extracted core against 65 s on the schematic under the same load.

The wiring loaded the SAR's nets ten times the estimate
   The schematic's wire loads were 2 to 20 fF a net, and the drawn core has 34 fF on each top
   plate, 25 to 40 fF on the comparator's internal nodes, 40 fF on its outputs, about 40 fF on
   the flags and 56 to 78 fF on the clock nets, after the rows were regrouped and the tracks
   spaced. On the first drawing the extracted SAR finished in 4.05 to 4.55 ns at tt. On the
   second the timing bench's periods at tt finished by 3.63 ns, but the extracted thresholds lay
   18 to 25 mV above ideal, against -15 to +11 mV on the schematic (next entry). Each top
   plate carries about 11 fF inside the array and 8 fF inside the input devices.

The later fine thresholds lay 20 mV high
   On the extracted core every threshold that the SAR's second or third decision makes lay 17 to
   25 mV above ideal at tt, 18 to 21 mV at ss_hot and 24 to 28 mV at ff_cold. A short deck that
   bisects a few thresholds on copies of the extracted netlist placed the cause: without the
   four coupling capacitors from the comparator's reset line rst to fp, fn, xp and xn (7.65 fF
   in all) the thresholds came within 4 mV of their schematic places. rst falls at the start of
   every decision and coupled 4.49 fF into fn against 1.42 fF into fp, and 1.54 fF into xn
   against 0.20 fF into xp, because its track ran two tracks from fn and four from fp, the front
   row was not a mirror image, and its column ran beside xn's. The front row's right half is now
   drawn as the mirror image of its left with p and n exchanged (the tail and both equalizers in
   halves, one on each side), topp and topn and fp and fn run between vss shields with empty
   tracks around them, both nets of a matched pair take stubs of equal length, and rst's column
   is placed first from the row's axis. The couplings are now 3.5 and 3.5 fF, and 0.26 and
   0.48 fF. In ``quantizer_timing`` at tt in the CI run of commit 726a48a (extracted core) the
   later thresholds now lie -0.4 to +11.9 mV from ideal (the schematic gives -4 to +6 mV in the
   short deck), and ``quantizer_redundancy`` gives 0 wrong codes at every corner in that run,
   against 3 and 4 at ff_cold on the earlier drawings. The first-decision thresholds 3, 7,
   11 and 15 at +6.8, -7.3, -10.4 and -10.3 mV, a pattern that the schematic shows too (+10.1
   to -11.5 mV): the first decision integrates while the top plates still settle after the
   sample. What is left of the later ones comes from the latch's own wiring on op and on (outn_1 to op 0.77 fF against outp_1 to on 1.88 fF). Tried
   first: the mirrored front row alone (rst to fn fell only to 4.14 fF, its track dominated),
   shields tied to every vss stub under the block (6 fF more on fp and fn), a shield block of
   seven tracks (validn between two shields rose from 7 to 24 fF), and the latch rows mirrored
   (evc coupled 5.2 against 2.9 fF into op and on). The shields add about 10 fF to fp and fn
   and 6 fF to each top plate.

The drawn SAR ran 0.7 ns slower than its schematic at ss_hot (open)
   On the extracted core at ss_hot the periods far from any threshold finished at 4.27 to
   4.69 ns, against about 3.55 ns on the schematic. Removing wiring capacitors from a copy of
   the extracted netlist placed the cost on op and on (48 fF, about 0.33 ns), validp and validn
   (0.2 to 0.25 ns), evc and rst (0.14 ns) and the front end's nets (0.15 ns), and in the logic
   channel of 51 tracks the loop's nets had 45 to 90 um of stubs each. The SAR's logic and
   comparator channels now pack the nets whose pins lie mostly below from the lower edge and
   those mostly above from the upper edge, and the comparator's latch pair sits in the middle
   of its rows with each side's devices beside it, so op and on carry 24 fF and cmpp and cmpn
   31 and 34 fF. That order put both precharge devices of the latch on one side, and with the
   front end's shields (previous entry) evc coupled 3.0 fF into xn against 0.5 fF into xp:
   the later thresholds went back to 11 to 20 mV above ideal at tt, and the redundancy bench
   gave 2 wrong codes at ff_cold. The comparator rows keep their mirror-symmetric order, and
   the packing by side stays. With the reordered rows, before the shields, far periods finished
   at 4.02 to 4.42 ns at ss_hot and 3.94 to 4.30 ns at ss_cold, and a decision 0.05 mV from a
   threshold at ss_hot after 4.58 ns instead of 4.92 ns (a short deck of the timing bench's
   clocks on the extracted core), with the same codes in ``quantizer_redundancy`` at ff_cold
   and ss_hot. On the committed drawing the slowest threshold takes 4.83 ns at ss_hot
   (``quantizer_timing`` in the CI run of commit 726a48a). Faster variants were tried and not kept: wider valid inverters
   (0.11 ns, but the first bit flipped at -412 mV at ss_hot and the f1 reading moved by 5.7 %),
   wider precharge devices (the last decision repeated at ss_cold), a wider reset driver
   (0.2 ns slower, because it fights the pull-down), separate capture and logic rows (0.08 ns,
   with the f1 reading at +7.1 %) and spacing for validp, validn or rst (0.05 to 0.1 ns
   slower, the channels grew). Two limits remain. The first decision is taken while the top
   plates still settle (topn - topp swings from -27 to +20 mV between 1.9 and 2.3 ns), so a
   faster start moves the thresholds, and after each flag the array and the references creep
   for more than 300 ps, so a sooner restart moves the f1 reading. Faster drivers and reference
   recovery come before a shorter restart.

The timing search ran out of periods on the extracted core
   The search of the second cut stepped every threshold away from ideal by 3, 12 and 36 mV in
   passes of 19 periods. On the extracted core the thresholds lie 1 to 31 mV above ideal, so
   after its 100 periods at tt every bracket was still 2 to 12 mV wide and no threshold had a
   time. The search now takes the thresholds one after another in a single run, stopping after
   every period to set the next level, starts each from the place found four thresholds before,
   steps away by 1, 2, 4 mV and so on, and bisects until two periods no more than 0.2 mV apart
   straddle the threshold. Under ``signoff sim`` on the extracted core it took 144 periods at
   tt, 134 at ss_hot, 146 at ss_cold and 154 at ff_cold, within a budget of 200, and the tt run
   took 267 s of analysis time, because the run is never reset.

The common-mode bench could not run through the drawn core (open)
   ``coarse_cm`` still searches the +300 mV threshold on the comparator's schematic alone. A
   version that strobes it through the extracted quantizer, as ``comparator_offset`` does, gave
   3.9 mV at tt and 3.3 mV at ff_cold, but lost its bracket at ss_hot and ss_cold with every
   search tried: passes of ten rising levels, a bracket reaching a spacing lower, and a
   bisection that strobes each level twice. A deck of one pass at ss_hot shows why. With the
   array tracking y between 2.25 ns strobes, y lagged its level by up to 6.7 mV once c3 had
   risen, and 1.35 ns after the strobe c3 stood at 0.28 to 0.8 V for inputs 8 to 17 mV below
   the threshold, so the reading depends on the history and on a slow output. The bench stays
   on the schematic, and the case is listed in ``signoff/pending`` as ``coarse_cm_drawn``.

The drawn coarse comparator had -64.5 mV of offset
   On the extracted core the +300 mV comparator tripped at 235.3 mV at tt without mismatch,
   against -6.9 mV of offset on the schematic. With the wiring capacitors of the latch nodes al
   and ar alone removed from the extracted netlist it gave -1.5 mV: the coarse clock coupled
   1.7 fF into ar and 1.0 fF into al, and every device's gate contact sat at its left end in
   both halves of a pair. The right half of each matched row is now drawn mirrored about each
   comparator's own axis, the equalizer is split into two fingers with the clock beside one
   latch node each, dl and dr and il and ir share one track each, and al and ar swap tracks at
   the axis, so that each side sees the same neighbours. The offset is -7.2 mV at tt and
   -6.4 mV at ff_cold (``comparator_offset`` without mismatch under ``signoff sim``, extracted
   core), the 0 mV and -300 mV comparators agree with their schematic within about 1 mV, and
   30 samples at tt give -23.6 to 12.8 mV (3 sigma about the mean, CI run of commit 726a48a). Tried first: a single equalizer at the axis (its gate
   contact beside ar gave -15.5 mV), pair tracks stacked two apart (+13.0 mV on the 0 mV
   comparator, from unequal distances to the other tracks), the clock track first (+10.4 mV),
   and the clock over the whole first comparator (+39 mV on the -300 mV one). The earlier
   mirrored trial had moved the f1 reading because aligning the comparators had moved the c3p
   column and with it the SAR's columns, so c3p's column is now held on the left.

The redundancy goal added the coarse offset with its sign
   ``redundancy_used_mv`` sums the drift, the coarse offset, its common-mode shift and 15 mV.
   With the offset bound at -79.5 mV the sum came to 59.4 mV and the goal passed, while with its
   magnitude it is 218.4 mV against 150. The goal now takes the magnitudes of the offset and of
   the common-mode shift, and stays in ``signoff/pending`` until the drawn coarse comparator's
   offset comes down.

Second cut: whole modulator
---------------------------

The modulator still takes 34 to 42 minutes a corner (open)
   With the second cut the modulator has about 420 transistors: 238 in the quantizer, 128 in
   the DAC and its registers, and the two OTAs with their resets. A 100 ns slice at tt (the
   modulator deck cut to 100 ns under ``signoff sim``) took 177 s of CPU against 190 s for the
   first cut, with 5,842 accepted timepoints and 6.4 ms of device evaluation a Newton iteration.
   The smaller SAR logic and registers cut the cost of an iteration by about 17 %, but the
   switching still forces a step near 17 ps, and the whole run at four corners took 34 to 42
   minutes a corner on one core each. The reset input replaces the 16 start-up periods with 4.
   With the third cut and the extracted core (304 transistors and about 1,800 wiring
   capacitors in the quantizer) a 100 ns slice at tt took 208 s of CPU on a loaded machine, and
   in the whole CI run each corner took 48 to 57 minutes of wall time beside the quantizer
   benches, so that run took 63 minutes. The same slice, made again with seven other
   simulations on the machine, took 126 s of CPU (5,840 accepted timepoints, 113 s of device
   evaluation), about 34 minutes for the whole run. In the CI run of commit 91032a2 the four
   corners started 9.5 minutes in and took 29 to 36 minutes of wall time each, and the run took
   2784 s. In the CI run of commit 810ee79, with the same circuits and figures, they took 39 to
   48 minutes and the run 3677 s. The 30-minute aim stays in ``signoff/pending``.
