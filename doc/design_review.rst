Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
gives the case that fails, its severity, the fix that went into the plan, and the test or run that
covers it in this project. "Now" means that a bench of the sign-off run covers it on every
landing, or, where the entry says so, a recorded run outside CI; "later" means that the covering
run does not exist yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Range L, 1.5 V peak, ss, 0 C, output discharged: with the HS gates resting low, a clamped
       channel conducts backwards and pins the output at 0.97 to 1.01 V, under the start-up
       voltage of a diode-connected bias branch, so the rectifier never leaves passive mode.
     - blocker
     - The bias and comparators work from vfloor (0.85 V tt, 0.95 V ss 0 C, 0.75 V ff 70 C),
       about 130 mV under the pin that the measured power PMOS threshold sets. A start-up gate
       hold, added to the plan's blocks, grounds each power gate while out is still low, since
       an unpowered buffer lets the gate follow its electrode.
     - Now: ``bias`` (start_pct at vfloor) and ``startup`` (cycles_90) at every corner.
   * - R2
     - A common-gate LS stage alone drives on_ls low below ground; with a non-inverting buffer the
       NMOS is on through the positive half and shorts the electrode.
     - major
     - Both comparators are a common-gate stage and an inverting gain stage; on_n low and on_ls
       high turn their switches on, and both buffers are non-inverting.
     - Now: ``efficiency_l`` (share_pct, the function row) and ``efficiency_h``.
   * - R3
     - The on-state drop lies inside the switch-on points, so each switch closes 15 to 55 times a
       window; a minimum-size stage on the common-gate node passes about 112 pC a closure.
     - major
     - A minimum on-time (the common-gate node's discharge through its sink into a 32 fF MIM
       load) bounds the closures; the gain stages that see the common-gate node are starved
       from the bias, and a 1 uA latch sharpens on_n.
     - Now: ``efficiency_h`` and ``efficiency_l`` print hs_toggles and ls_toggles (at most 15);
       iq_h. The crowbar charge is about 1.7 pC an edge in the HS chain and 6 pC in the LS
       chain, above the plan's 1 pC (see the notes).
   * - R4
     - A 10 um2 pair and weak-inversion sinks give a 3-sigma offset of about 20 mV against a
       +25 mV point, so about 1e-3 of comparators switch on with the wrong sign.
     - major
     - Points at +30 mV (HS) and -30 mV (LS); the common-gate pair, the sink pair and the RANGE
       legs are at least 25 um2 each.
     - Now: ``switch_on`` with 30 mismatch samples (four spread rows), and the wrong-sign
       probability from their sigma in the datasheet.
   * - R5
     - Range L at 1.0 V, ss, 0 C: gate no lower than ground.
     - major
     - Start-up holds, buffer switch-on path; ss, 0 C: none running at 1.0 V, none starting
       under 1.2 V.
     - Now: ``low_end``, 1.0 to 1.2 V.
   * - R6
     - A light load lets the output rise past the gate rating (5.5 V at 490 kOhm at the 4 V
       drive).
     - major
     - The datasheet gives 5.5 V as the absolute maximum on out and the minimum load at each
       peak.
     - Now, outside CI: ``make load-sweep`` on the model (Loss and error model) gives the
       output against load and the smallest load that keeps out under 5.5 V at each drive, and
       the datasheet lists them.
   * - R7
     - The plan's CI time left out the trims, the model's own runs and the faults' reruns.
     - major
     - CI time is the sum of every run that signoff makes, from a measured cost per cycle.
     - Now, recorded outside CI: the cost per cycle and the sum of one whole run, in the README.
   * - R8
     - With no HS comparator working, every channel still charges the output as a diode and the
       old share figure read 96 to 100%.
     - minor
     - share_pct counts only forward charge carried while the gate is driven on.
     - Now: ``efficiency_l`` (function row).
   * - R9
     - The HS replica sat on out, so its current never passed the control ammeter.
     - minor
     - The replicas sit on vctl, and every comparator, buffer and bias current comes from vctl.
     - Now: ``efficiency_h`` (iq_ua) and ``drain``.
   * - R10
     - Inconsistent budget lines (drop at 100 Ohm, gate charge per closure, forward charge).
     - minor
     - The plan's figures were corrected.
     - No test; a plan text fix.
   * - R11
     - |Vtp| of the 10 um by 0.5 um finger was put at 0.88 V and at 1.1 V at ss, 0 C.
     - minor
     - Every bin used is measured at each corner by a DC sweep before sizing.
     - Now, recorded outside CI: ``make thresholds`` writes the device threshold table (the power
       PMOS at 1.085 V at ss, 0 C).

Review of the first cut
-----------------------

The first cut was reviewed in the same way, from its netlists, its sign-off waveforms and runs at
the ends of each range's span. The findings and what covers them in this version:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The low-side spread rows bounded only mean plus 3 sigma, which their negative points never
       reach, so a point at -100 mV would have passed.
     - major
     - Every spread row holds both bounds (-40 and 40 mV); the comparators were re-sized for at
       least 5 mV of margin at both ends.
     - Now: ``switch_on`` with 30 samples, the four spread rows.
   * - R13
     - Range L lost reverse-charge control at both ends of its span (7.2 to 7.5% at a 2.5 V peak,
       ff, 70 C; 5.6% at 1.1 V, tt), since the last closure outlasted the current's zero by the
       sense node's fall from the rail.
     - blocker
     - A turn-off leg sinks a quarter bias unit from the high-side sense node while the power
       gate is low, at both ranges, so the last closure no longer waits for the node's fall
       from the rail.
     - Now: ``span_h`` and ``span_l`` at every corner (rows reverse_h_span, reverse_l_span).
       Recorded outside CI: ``make mismatch``.
   * - R14
     - ngspice drops the bias resistor's temperature coefficient; with it the drain at ff, 70 C
       was 97.1 nA.
     - major
     - The resistor's body is scaled by the corner's xpo_tc; the low-side comparators' static
       currents were cut to bring the drain under 90 nA.
     - Now: ``drain`` at ff_hot.
   * - R15
     - The bias started to only 27% at ff, 0 C from 0.75 V.
     - major
     - The floor at that crossing is 0.85 V, 130 mV under the power PMOS threshold there
       (0.980 V); the whole circuit must start at both temperature crossings.
     - Recorded outside CI: ``make crossings`` (bias, drain, switch_on and start-up at ss, 70 C
       and ff, 0 C and at the passives' opposite corners).
   * - R16
     - Inputs below ground forward-bias every n+ diffusion and n-well on in.
     - major
     - Each such device has its own p+ guard ring to gnd, and an n-well ring on out separates the
       power devices from the comparators.
     - Now: ``klara_channel`` DRC and LVS in signoff/klara_channel.toml.
   * - R17
     - The switch closes 45 to 100 mV past its static point at the operating slope.
     - minor
     - The model fits the delay against slope and the minimum on-time.
     - Now: the ``model`` bench fits the points at 0.2, 4 and 11 mV/us on the extracted channel
       at every corner and prints the point at the operating slope, which the datasheet gives.
   * - R18
     - The high-side sink set cannot be drawn as one row.
     - major
     - The sinks are units of 5/20 um in a two-dimensional common-centroid array with a dummy
       ring.
     - Now: ``klara_channel`` LVS, and its area (klara_channel.area_um2).
   * - R19
     - The extracted channel costs three to five times the schematic's CPU time.
     - major
     - The channel is signed off on its own extraction with parallel fingers merged and shorted
       dummies dropped (``make extract``), which matches the schematic.
     - Now: every four-channel bench runs the merged extraction; the README gives the CI time.
   * - R20
     - An efficiency agreement of 2 points passes a model with no losses.
     - major
     - The model bench bounds loss, output, reverse charge and closures against the transistors.
     - Now: the ``model`` bench prints the four figures and project goals in
       signoff/klara.toml bound them at every corner; a goal still missed stands in
       ``signoff/pending`` with its figure.
   * - R21
     - At range L a closure is a timer: at ss, 0 C and a 1.3 to 1.4 V rail it lasted 60 to 100 us,
       so a closure begun near the electrode's peak returned 2 to 9% of the forward charge.
     - major
     - While its input is up at range L, each high-side comparator switches in a second sink
       pair (8/2 and 10/2) and a sink beside its turn-off leg (5/1.25); the gate buffer's stacks
       are 8 um long (note "Range L's closure begun at the current's zero").
     - Now: ``closure_time`` (project row closure_time_l, at most 20 us at every corner), the
       span rows. Recorded outside CI: ``make peaks`` and ``make mismatch``.
   * - R22
     - The span rows looked only at the ends of each span.
     - major
     - Every corner's params gain span_l_mid (1.4 V) and span_h_mid (3.5 V); the span benches
       drive all three points and print the worst.
     - Now: ``span_l`` and ``span_h`` at every corner.
   * - R23
     - At ss, 0 C with the output at 1.0 V the high-side points reach 43 mV and range H opens
       52 mV below the output.
     - minor
     - The buffer's switch-on path of eight bias units brings both points under 40 mV (38.7 and
       39.6 mV), and no high-side switch opens below the output.
     - Recorded outside CI: ``make crossings``.
   * - R24
     - The low-side comparators drew 16 times more at 5 V than at 4 V.
     - minor
     - Each source of the low-side pair is a wide unit under a short shield, so the idle sense
       node stays at the rail up to 5.5 V (note "Low-side comparators at a 5 V output").
     - Now: ``span_h`` prints the control current at span_h_max (max_iq_ua).
   * - R25
     - A steady 0.1 to 0.2 uA seemed to flow from the rectifier into each input at range L.
     - minor
     - It was the trapezoidal method's step-to-step ringing, counted sample by sample; the charge
       figures now take each step's trapezoid (note "Reverse charge from the integration's
       ringing").
     - Now: unit tests of ``benches/measure.py``; the model's reverse-charge goal.
   * - R26
     - One span run took up to 22 CPU minutes and timed out under load.
     - major
     - The span trims start from closed-form guesses and never in the half-working state of range
       L's floor, and the start-up run ends at its 90% cycle. Seven runs still take more than
       10 CPU minutes, five of them at ff_hot (the model there 884 CPU s).
     - Now: the CI time in the README, from each run's log; the miss stands in
       ``signoff/pending``.
   * - R27
     - At ss, 0 C a 1.3 or 1.4 V peak started from 0 V stayed at 0.65 to 0.79 V.
     - minor
     - The faster range L control and the start-up holds: at ss, 0 C the 1.2 V start reaches 90%
       in 8 cycles, the 1.5 V start in 5.
     - Now: ``low_end`` and ``startup``.
   * - R28
     - A static RANGE-selected bias boost breaks the drain row at range L.
     - blocker
     - The boost flows only while the channel's input is above an NMOS threshold; the shared bias
       core is unchanged.
     - Now: ``drain`` at ff_hot, both RANGE settings.
   * - R29
     - The drawn bias's extraction would drop the xpo_tc scaling of its resistor.
     - major
     - The merging script is to rewrite every res_xhigh_po length with the xpo_tc expression.
     - Later: the bias is not drawn yet.
   * - R30
     - Ending a closure on the switch's own voltage cannot place the end within 20 us.
     - major
     - The bound falls on the closure's own time after the comparator turns; the boosted pair's
       static point only lets the sense node leak.
     - Now: ``closure_time``.
   * - R31
     - Fixed span points cannot catch a failure that depends on where closures fall.
     - major
     - A bench starts a closure at the current's zero at a 1.2 V rail, on the whole IP with its
       bias settled, and a project row bounds the time until the gate opens at 20 us.
     - Now: ``closure_time`` at every corner.
   * - R34
     - The model ended every closure where its current reversed, so it returned no reverse charge.
     - major
     - The model ends each high-side closure on its fitted on-time, taken against the input's
       slope from a closure begun at the current's zero.
     - Now: the ``model`` bench's reverse-charge goal at every corner.
