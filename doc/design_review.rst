Design review
=============

The plan of Nbias was reviewed before design work began. Each reviewer worked
concrete cases by hand through the plan at its worst corner, with real loads,
and reported only faults that could be shown. No simulation was run in the
review. A second reading of the plan later added cases C1 and C2, and a
review of the first cut, run whole in sign-off and at the crossings of the
specification's ranges, added F1 to F5. A review of the whole specification
as built added F6 to F11, and a review of the plan's hold mode added H2, H3
and H5. The table
keeps each failing case, its severity, the fix and the run that covers it.
A case that is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Thick-oxide PMOS ground switches at ss, 1.62 V, -40 C have about
       1.55 V of threshold with body effect against 1.46 V of gate drive,
       so the pump stalls short of -0.94 V.
     - serious
     - 1.8 V ground switches, each with a bulk selector holding its n-well
       at the higher of ground and its top plate.
     - ``wakeup`` and ``regulate`` at the slow corner; ``make wakeup-slow``
       and ``make stress-fast``. The model bench's pump deck does not print
       the plate level after each precharge; its charge per transfer at
       five levels shows the switches' drive instead.
   * - R2
     - The sequencer's clocked flops draw 2.6 to 2.9 uA in every mode, which
       d_cosim does not simulate.
     - serious
     - The sequencer gates its own clock with a kit clock-gate cell once a
       mode has settled, and parks it ahead of that cell in both settled
       modes. The datasheet states its current from the flow's power report.
     - ``sequencer`` (no gated or parked clock edge in either settled mode)
       and the ``flow`` bench's power report: 0.30 uA regulating and
       5.3 nA in power-down at typical.
   * - R3
     - With 34 mV of threshold error and a 42 mV swing below the threshold,
       the troughs at the fast corner reach -1.076 V and wake-up never ends.
     - serious
     - The comparator samples before each handover, so a burst is two
       transfers. The divider's null sits about 14 mV above -1.000 V.
     - ``make wakeup-fast-mismatch`` (ten seeds, lowest output after the
       first skip) and the ``regulation_mismatch`` row.
   * - R4
     - An asynchronous reset cuts a pump phase short while the clamp turns
       on, so clamp and pump conduct together.
     - serious
     - bias_en and pump_en act only through the clock-gating latch in
       nbias_clkgen. The sequencer raises clamp_on two cycles after pump_en
       falls in every path, through a two-cycle reset delay for RST_N.
     - ``make release-reset`` (release driven by RST_N), and ``sequencer``,
       which checks two cycles between the last enabled pump cycle and the
       clamp on every path, with EN and RST_N changed in every state. The
       bench found that a short RST_N pulse still raised the clamp too soon;
       the clamp now follows a pump history that RST_N does not clear.
   * - R5
     - Sampling in the dead time forward-biases the falling plate's n+ to
       p-well junction by up to 1.78 V early in wake-up, and reads the
       output 18 mV high.
     - serious
     - The handover lags CLK by about 10 ns, the comparator evaluates at
       the CLK falling edge before it, the rising plate leads and the
       falling plate is slew-limited.
     - ``stress`` (largest forward bias) at every corner, the output at
       each sampling instant in ``regulate``, and ``model_agreement`` (not
       built yet).
   * - R6
     - A StrongARM with 4.3 um2 input devices charging every node each
       cycle draws 2.5 uA at 10 MHz against 1.0 uA.
     - moderate
     - A self-timed tail that opens once the SR latch holds the decision.
     - ``comparator`` (its own supply current), ``noload`` and ``regulate``
       at typical.
   * - R7
     - 0.35 um strips give 12.8 mV of divider mismatch at the output at
       3 sigma.
     - moderate
     - 0.69 um strips, about 1.7 mm a half in interleaved segments.
     - ``regulation_mismatch`` and the divider block bench over ten seeds.
   * - R8
     - A one-resistor pump model misses the threshold-limited early ramp
       and predicts about 20% less wake-up time.
     - moderate
     - The wake-up budget uses the threshold-limited drive, and the model
       takes the charge per transfer at five output levels.
     - ``wakeup`` at the slow corner, and ``model_agreement``: 3.2% at
       slow, 3.9% at tt and fast.
   * - R9
     - With VREF at 0 V, the first skip comes after about two transfers and
       READY rises 985 mV short of the target.
     - moderate
     - READY needs at least 20 enabled pump cycles before a skip counts.
       VREF must be valid before EN rises.
     - ``make wakeup-no-reference``, in which READY stays low, and
       ``sequencer``, with the reference missing for 3,000 cycles. The bench
       showed the 20 cycles adding up under load after about 620 cycles, so
       READY now needs 20 cycles before the first skip of a wake, and every
       wake starts from clamped wells.
   * - C1
     - In settled power-down CLK still reaches the sequencer's clock-gate
       cell, whose latch clock toggles every cycle. 50 nA at 1.8 V and
       10 MHz is only 2.8 fF of switched capacitance.
     - serious
     - A static OR gate ahead of the sequencer's first clock cell holds its
       clock high in settled power-down, and EN or RST_N reopens it at
       once. The sequencer's reported current is added to the power-down
       figure.
     - ``sequencer``, which counts edges behind the OR gate, and the
       ``flow`` bench's power report. Synthesis first mapped the OR into a
       gate whose inverted CLK input toggled (62.9 nA); the OR is now the
       kit's or2_1 and the sequencer draws 5.3 nA.
   * - C2
     - A lower compensation capacitor enlarged by the 0.2 pF strip
       parasitic steps vfb to 0.469 V instead of 0.5 V when VREF connects.
       The error decays with 16 us, so a part with +36 mV of threshold
       error enters the band only after about 25 us.
     - serious
     - The capacitor ratio is the inverse of the resistor ratio (about
       1.014), and the parasitic is not compensated.
     - ``nbias_divider_wake`` (vfb crosses zero within 2 mV of the static
       null as VNEG ramps), and the row ``wakeup_threshold_error``, a
       wake-up with VREF at 0.964 V, which moves the threshold by the
       budgeted +36 mV.
   * - F1
     - Overstress: -198 mV at tt, -240 mV at fast and -343 mV at ff, 1.98 V,
       -40 C with slow passives, at floating stack nodes of kit cells in
       nbias_clkgen (no junction areas inside a leaf block), then -191 mV
       at fast in the comparator's NAND latch.
     - serious
     - Own gates in nbias_clkgen with junction areas, transmission-gate
       latches and lead at the rail side of each stack. A ratioed SR latch
       with no stack in the comparator, and a slower reset edge against the
       kick on xa. Least margin now +45 mV at tt and +53 mV at slow. At
       fast it is about -0.9 mV, from rail nodes held about 1 mV past a
       rail where VDD equals the rating, and stays listed.
     - ``stress`` at tt, slow and fast in CI; ``make stress-fast-cold``
       (ff, 1.98 V, -40 C, slow passives) and ``make crossings``.
   * - F2
     - The pump's top plate sat 565 mV below its p-well early in wake-up
       at fast, and the netlist had no deep n-well diodes.
     - moderate
     - pw2dn and ps2dn at the drawn areas in spice/nbias_pump_wells.spice,
       since extraction gives them back only as 8.8 fF. lvt output switches
       and 4 um ground switches. The first handovers still reach 523 mV at
       tt and 745 mV at slow (held 1 ns). The kit's junction model gives
       3.7 fC and 0.9 fC injected over the whole wake-up, under 0.4% of
       one 1.1 pC transfer, so it is recorded, not cured.
     - The ``forward`` ranking of ``stress`` at every corner. The
       injected charge is the quantity that the finding asked for, so the
       case is closed as quantified.
   * - F3
     - Comparator offset sigma 7.0 mV against 4 mV, so fifty seeds of
       ``regulate`` at fast put the worst mean 7 mV inside -0.94 V.
     - serious for yield
     - Three recorded attempts within the StrongARM (see the design
       notes). The kept one has an hvt input pair of 4/2 um, reset devices
       of 1/0.5 um and latch NMOS of 2/0.5 um: 3.87 mV at tt over ten
       seeds. It costs current, 1.6 to 1.8 uA against the 1.0 uA budget.
     - ``make comparator-offset`` and the ``regulation_mismatch`` row.
   * - F4
     - Power-down current 521 nA at fast against the 300 nA stretch row.
     - moderate
     - ``powerdown`` prints the current of each block. The pump took 452 nA
       through the standard-threshold pull-up of a plate parked low. hvt
       PMOS in both driver stages gave 47.7 nA at fast, 0.52 nA at tt. With
       the comparator extracted and hvt PMOS in the inverters ahead of its
       go output, the sign-off run gives 48.9 nA at fast and 0.28 nA at tt.
     - ``powerdown`` at tt and fast (``supply_powerdown``,
       ``supply_powerdown_hot``).
   * - F5
     - The pump charge bench repeated one pump five times in 373 lines.
     - style
     - One pump, the held level as a parameter and a loop with
       ``alterparam``, 55 lines.
     - ``nbias_pump_charge`` in ``make blocks``.
   * - F6
     - READY never rises with less than about 74 pF on VNEG at fast (53 pF
       at tt, 31 pF at slow): it needs 20 pump cycles before the first skip,
       and a smaller well skips sooner, so every wake is judged short.
     - serious
     - READY needs 8 enabled pump cycles before the first skip; a missing
       reference still skips after one. The stated well capacitance is 50
       to 110 pF. The model at fast raises READY down to 30 pF.
     - ``sequencer`` (wakes into 50 and 110 pF and the missing reference at
       the tt, slow and fast parameters) and the row
       ``wakeup_smallest_well`` (transistors, 50 pF, fast).
   * - F7
     - The comparator's measurement never read vfb: fed inverted decisions,
       or only 2 of 15, it gave the same delay.
     - serious
     - Each evaluation's expected decision comes from vfb - vzero, a wrong
       or missing decision counts as unresolved over its 100 ns, and the
       post prints decisions_wrong. The benches cover back-to-back
       decisions, strobes after three idle cycles and the first decision
       after power-down, with the pump running in ``comparator``. The
       extracted comparator's first decision after power-down then went
       the wrong way at +1 mV at tt and slow (offset +1.61 and +3.41 mV).
       An ob piece beside cs in the layout's first channel balances the
       larger rise of cs after power-down: +0.15, -0.13 and +0.06 mV at
       tt, slow and fast, and every decision right in both rows.
     - ``tests/test_post.py``, ``comparator`` and ``resolve`` at every
       corner, and ``nbias_comparator_first_offset`` in
       ``signoff/nbias_comparator.toml``.
   * - F8
     - The startup row could not fail: ``poweron`` had no leakage sink, and
       the bridges' thresholds followed the final VDD, so the sequencer saw
       no CLK until about 6.5 us of a 10 us ramp, with 1 uA unclamped.
     - serious
     - A sink scaled with the supply, bridges reading at fixed levels of
       0.175 and 0.325 V, and MIM capacitors that bring the level shifter
       up with the clamp on. The 10 us ramp gives at most 18.7 mV (slow).
       Ramps of 300 us and longer at fast still lift VNEG past 50 mV below
       about 0.5 V of supply, where the thick clamp cannot conduct (listed
       as poweron_slow_ramp).
     - ``poweron`` (row ``startup``) at every corner and ``make
       poweron-fast-1ms``.
   * - F9
     - Nothing checked that READY comes with the output at its target: a
       sequencer raising READY on the 20th pumped cycle, with VNEG at
       -0.57 V, passed the bench and the reset test.
     - serious
     - The sequencer bench checks VNEG against -1.000 V +/- 60 mV at every
       READY rise.
     - ``sequencer``, and the planted fault
       ``tests/faults/sequencer_ready_early.patch``, which it catches with
       249 failed checks.
   * - F10
     - The model's divider ratio and comparator offset were pinned by no
       test, since the cases used a null of -1.0 V and no offset.
     - moderate
     - A case with a null of -0.98 V, +10 mV of offset, a sloped pump table
       and handovers of 8 and 14 ns, whose regulated mean is worked out by
       hand (-0.9696 V; the model gives -0.9698 V).
     - ``tests/test_model.py``, case ``model_offset_null``.
   * - F11
     - Smaller findings: EN rising again during a release at slow, estimated
       at 7.7 us; ``powerdown`` never passed through a release; the
       comparator bench held the pump off; the dead time was read at ph1
       and ph2, not at the plates; the flow's power report clocked the
       parked sequencer; pump_requested has no reset; two stale comments;
       the datasheet did not state what the registers' own devices hold.
     - smaller
     - ``make wakeup-during-release``: 7.29 us at slow, met, so the path is
       unchanged. ``powerdown`` now releases from regulation first, and
       ``comparator`` runs the pump. The plates' lead is read at the bottom plates
       as well (plate_lead_rise_ns, plate_lead_fall_ns): there the rising
       plate starts 0.61 to 1.56 ns after the falling one. A dead-time
       stage that makes it lead by 0.4 ns at every corner fails ``stress``
       at fast and costs wake-up time and current, so the dead-time rows
       still read ph1 and ph2 (review:plate_lead, open).
       The power report parks the clock in both settled modes (62.5 nA in
       hold). pump_next clears at a rising edge only, since the routed
       netlist showed RST_N in settled hold racing it. The comments are
       corrected, and the datasheet states the 3.04 V that the registers'
       NMOS hold from drain to body.
     - ``make wakeup-during-release``, ``powerdown``, ``comparator``,
       ``nbias_clkgen_timing``, ``flow`` (row ``sequencer_netlist``).
   * - F12
     - Fed by the divider, every -1 mV decision went wrong at every corner:
       the kick moved vfb 3.3 mV past vzero through the floating divider top.
     - serious
     - 50 pF MOS capacitor on the top node.
     - ``comparator_divider`` at every corner.
   * - F13
     - Documents called the overstress miss fast-only, under 2 mV; the
       crossing run gives -2.8 mV at ff, 1.98 V, -40 C.
     - minor
     - README, datasheet and pending state it at 1.98 V, hot and cold.
     - Read against the crossings table.
   * - H2
     - The first hold budget was far too low: returning to every cycle at
       each burst gives a comparator duty of 0.17 to 0.49, and a ripple
       counter of kit flops costs 0.68 uA at 1.8 V.
     - serious
     - A fixed strobe every fourth cycle in settled regulation from a
       prescaler of own devices in nbias_clkgen; the model runs the same
       rule, and the break-even counts the sequencer's current.
     - The model bench (comparator_duty, idd_hold_bank_ua at every corner),
       ``noload`` (row ``supply_noload``) and ``regulate`` at tt, and
       ``nbias_clkgen_hold`` (row ``clkgen_hold_idle_current``, 0.242 uA
       between strobes against 0.15 uA, listed after the attempts in
       doc/design_notes.rst, "Prescaler current over its budget").
   * - H3
     - With strobes up to 16 cycles apart, a 0 to 1.2 uA load step droops
       20 mV before the next strobe and the output reaches -0.930 V with
       the full threshold error.
     - serious
     - Strobes every fourth cycle, 4.8 mV of droop by estimate.
     - ``loadstep`` at every corner: the 1 uA sink steps on four times,
       each one cycle later in the strobe sequence, and the row
       ``loadstep`` holds the output within 60 mV of -1.000 V.
   * - H5
     - A strobe enable that changes on the CLK falling edge, as bias_en
       does, leaves a 1 to 3 ns comparator clock pulse at the end of every
       skipping strobe.
     - serious
     - Two windows in nbias_clkgen: the first gate passes only the strobe's
       high half and changes while CLK is low, and a second gate whose
       compare latch changes only while CLK is high passes the comparator
       clock, so each strobe is one whole low half whatever the phase at
       which hold moves.
     - ``nbias_clkgen_hold`` at every corner: one comparator clock pulse
       per four-cycle window, none shorter than 45 ns, no phase or gate
       edge between strobes, hold moved at both CLK levels and near both
       edges.
   * - H4
     - The stress check read forward bias only on NMOS n+ junctions and
       assumed every deep n-well at VDD.
     - serious
     - Every p+ to n-well junction, every kit diode and every p-well to
       deep n-well junction, with the deep n-well read from the netlist's
       pw2dn diodes; a p-well with none fails the check. It newly shows the
       pump's ground-switch p+ drain 304 mV above its bulk-selector well at
       tt (held 1 ns).
     - ``tests/test_stress.py`` and ``stress`` at every corner.
