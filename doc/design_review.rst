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
     - Now: ``switch_on`` with 30 mismatch samples (four spread rows). Later: the wrong-sign
       probability in the datasheet.
   * - R5
     - Range L at a 1.0 V peak, ss, 0 C: the gate cannot go below ground, so the PMOS carries
       about 5 uA where the window needs 52 uA.
     - major
     - None within g5v0d10v5 devices gated from ground; the datasheet gives the measured floor
       of range L for running and for start-up at each corner.
     - Later: the peak sweep (a make target) and the datasheet.
   * - R6
     - A light load lets the output rise past the gate rating (5.5 V at 490 kOhm at the 4 V
       drive).
     - major
     - The datasheet gives 5.5 V as the absolute maximum on out and the minimum load at each
       peak.
     - Later: the model's load sweep and the datasheet.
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
