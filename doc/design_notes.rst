Design notes
============

Each design failure met while building Nbias is kept here with its cause and
its fix. The results of the longer runs that stay outside CI follow at the end,
failures too. Every figure names its bench and corner and comes from the
schematic unless it says otherwise.

Failures and fixes
------------------

Sequencer clock counted two edges for one
   Cause: adc_bridge reports an unknown level while its input lies between
   its thresholds, so the clock reached Icarus as 0, x, 1. Verilog counts both
   0 to x and x to 1 as rising edges, so every flop toggled twice.
   Fix: the d_cosim wrapper holds each input at its last known level.

Sequencer stuck at an unknown clock after reset
   Cause: the park flag was computed from clamp_on, which is unknown for the
   first cycles after power-up, and the clock gate closed on the same edge,
   so the flag stayed unknown and so did the parked clock.
   Fix: the park flag follows a saturating cycle count in OFF, and the clock
   closes in OFF only once the flag is set.

Output stalled at -0.57 V in the first whole-generator run
   Cause: the kit well diode sky130_fd_pr__diode_pw2nd_05v5 sets an internal
   series resistance of 981e-12 ohm, with which ngspice gives a garbage
   junction current: 122 uA at -1 V of reverse bias for 1000 um2. It held
   VNEG at -0.57 V at tt in ``wakeup``. Giving the area in m2 instead only
   shrinks the junction to nothing, because the models scale it by 1e-12.
   Fix: every bench passes ``rs_int=0`` on the diode, as the kit's own ESD
   variant does. The 1000 um2 junction then leaks 3 pA at -1 V and carries
   126 uA at 0.6 V of forward bias, both at tt, and the same ``wakeup`` run
   settles.

Pump wasted supply current in a long dead time
   Cause: while both bottom plates are high, the rising plate's output switch
   still has its gate on the other plate at ground and conducts backwards
   into VNEG. At tt and -1 V the pump drew 1.60 uA of supply current a uA
   delivered with a 1.5 ns dead time and 2.0 with 3 ns
   (``nbias_pump_charge``).
   Fix: a dead time of 0.5 to 0.9 ns, first from two kit delay cells and
   now from one RC stage (see the delay chain below), which gave 1.32
   there. The rising phase still leads at ph1 and ph2 at every corner
   (``nbias_clkgen_timing``); at the plates it does not (see "Rising bottom
   plate does not lead at the plates").

Uneven handover delay on the two CLK edges
   Cause: the first long-channel inverter of the 10 ns delay had a weak
   PMOS, so the delay was 11.6 ns after one CLK edge and 18 ns after the
   other.
   Fix: a wider PMOS in that stage, which gives 13.1 and 12.4 ns at tt.

Delay chain driven beyond both rails
   Cause: the 10 ns handover delay was a chain of L = 5 um inverters whose
   input switched in about 0.1 ns. Their gate-drain capacitance kicked the
   lightly loaded first node 0.69 V below ground at tt and 0.73 V at fast,
   so its PMOS saw 2.71 V and its NMOS drain junction was forward-biased
   (``stress`` at fast).
   Fix: only short-channel devices see fast edges. The delay comes from RC
   stages of res_xhigh_po and MIM (now four, see below), whose product stays
   roughly constant because the corners pair high resistance with low
   capacitance. An odd number of inversions between the RC nodes makes
   the lag equal on both CLK edges (10.3 and 10.2 ns at tt with two
   stages). The kit delay
   cells of the dead time, which had the same fault inside, became one RC
   stage too.

Bottom plate kicked to 2.11 V at the fast corner
   Cause: near VNEG = 0 the rising top plate carries almost no load and
   rises 1.5 V in about 0.2 ns. The edge couples through the cross-coupled
   switches into the other top plate and lifts the held bottom plate.
   Fix: the driver's pull-up turns on over about 1 ns, through a static
   current limit in series with its input inverter. The peak is 2.03 V raw
   and the pump draws 1.13 uA a uA delivered at tt and -1 V, down from
   1.33 (``nbias_pump_charge``).

Shorted nets in the first pump schematic
   Cause: labels of the two pump halves sat on the same coordinates, which
   xschem joins, so it exited with code 10.
   Fix: the labels were moved apart, and each new schematic is netlisted and
   its subcircuit read back before use.

Kit cells in the clock generator overstressed their stack nodes
   Cause: the kit's standard-cell netlists carry no junction areas, so a
   stack node inside a nand2, nor2 or dlxbn latch had neither diffusion
   capacitance nor a junction to hold it. A gate edge kicked it beyond a
   rail, and the device beside it held up to 2.22 V from drain to source at
   fast (``stress``: -240 mV of margin at fast, -198 mV at tt, -343 mV at
   ff, 1.98 V, -40 C with slow passives). Listing the cells with
   ``parasitics = "c"`` does not reach cells inside a leaf block.
   Fix: own gates drawn from kit devices, whose areas xschem computes. The
   CLK gate, both latches, pump_go and pump_clock are transmission gates
   with pull-downs or inverter feedback, so no node floats. The phase gates
   keep or2 and nand2 sizes with lead at the rail side of each stack, since
   lead moves first on both edges (the kit nand2 had lag there). The clock
   generator's worst margin is now +177 mV at tt and +301 mV at slow.

Delay receivers held their outputs past VDD
   Cause: the L = 1 um receivers of the RC delay stages conduct in their
   linear region for the whole slow ramp, and held relay 31 mV above VDD for
   over 1 ns at fast (``stress``). L = 0.5 um still gave 9 mV.
   Fix: four shorter RC stages (res_xhigh_po of L = 36 um, about 100 kohm,
   and 25 fF of MIM each) with L = 0.15 um receivers and hvt PMOS. The lag
   is 10.4 ns at tt and 14.5 ns at slow (13.2 before), which still leaves
   the comparator's sample ahead of the handover.

CLK kicked the disabled enable node past VDD
   Cause: in power-down CLK couples through the overlap of the CLK gate's
   transmission gate into enable_n, which stayed 0.3 mV above VDD for over
   1 ns at fast (``stress``).
   Fix: a smaller transmission gate and short, strong inverters on enable
   and enable_n.

False operating point in the dead-time resistor
   Cause: a res_xhigh_po dead-time resistor gave dead1 a DC level of
   -1.2e15 V, and the ``stress`` run at ff, 1.98 V, -40 C with slow passives
   stopped on a time step too small. An eight-stage delay of res_xhigh_po
   failed the same way at fast_cold_high.
   Fix: res_high_po of L = 56 um (about 26 kohm) for the dead time, and four
   delay stages.

Delay receivers leaked in power-down
   Cause: standard-threshold receiver PMOS drew 18 nA of the clock
   generator's power-down current at fast (``nbias_clkgen_timing``).
   Fix: hvt PMOS, 2.5 nA.

Comparator offset depended on the last decision
   Cause: kit nor2 and xor2 gates read the StrongARM outputs directly and
   loaded them unequally, since their input capacitance depends on the
   state and their pins differ. With -1 mV at the input the decision
   alternated from cycle to cycle.
   Fix: two identical inverters on the outputs, with the stop detector and
   the SR latch behind them.

Comparator offset sigma twice its budget
   Cause: in the StrongARM the inputs sit at 0 V, so the input pair runs
   with nearly VDD of gate drive and enters triode while the outputs rise.
   The latch PMOS mismatch then reaches the decision almost unattenuated.
   Moving the latch PMOS into the common-source well and sizing them
   4/0.15 um took the sigma from 12 to 14 mV down to 7.0 mV at tt over ten
   seeds (``nbias_comparator_offset``), against the 4 mV that the threshold
   budget takes. A weaker, current-limited tail did no better.
   Fix: three recorded attempts at tt over the same ten seeds, within the
   StrongARM.

   .. list-table::
      :header-rows: 1
      :widths: 45 12 18 15

      * - Change
        - Sigma
        - Resolve, slow / tt
        - Current at tt
      * - lvt latch PMOS 4/0.35 um, input pair 4/2 um, latch NMOS 2/0.5 um
        - 5.11 mV
        - 5.76 / 2.96 ns
        - 1.52 uA
      * - as above, with an hvt input pair and reset devices on xa and xb
          of 1/0.5 um
        - 2.99 mV
        - 6.46 / 3.22 ns
        - 1.70 uA
      * - as above, with the standard latch PMOS of 4/0.15 um back
        - 3.98 mV
        - 9.09 / 4.43 ns
        - 1.68 uA

   The second met the budget best but drew 8.7 uA at the fast corner,
   because the lvt latch PMOS leak the common source down once the tail
   stops, and 148 nA in power-down. The third is kept. The minimum reset
   device on xa was the largest single source (3.8 mV of 5.1 in the first
   attempt), and the hvt input pair stays saturated while the latch
   conducts, so less latch mismatch reaches the decision.

Comparator SR latch overstressed its stack node
   Cause: the two NAND2 gates of the SR latch left their stack nodes (gomid,
   gobmid) floating while the other input moved. At the fast corner the
   NMOS beside gomid held 2.17 V from drain to source and gomid was
   forward-biased by 307 mV (``stress``).
   Fix: a ratioed latch with no stack: hvt set and clear PMOS of 1/0.15 um,
   an hvt keeper PMOS of 0.42/0.15 um and a keeper NMOS of 0.42/2 um, then an
   output inverter. A standard set PMOS leaked 239 nA in power-down at fast,
   and a 0.5 um keeper stopped the latch from setting at slow. A weak keeper
   PMOS of L = 2 um let the set edge kick the high node above VDD, which the
   short hvt keeper holds. The keeper NMOS is now 0.42/1 um (see "Keeper of
   the comparator's latch kicked below ground").

Comparator input pair overstressed by a kick on xa
   Cause: when the tail recharges the common source after reset, the
   input pair (8 um2 each) forms its channel and draws part of that charge
   from xa, which nothing holds any more once the reset edge has fallen in
   about 0.25 ns. xa fell to -0.63 V raw, and Minp held -13 mV and -15 mV
   past its rating at fast_cold_high and ff_passives_slow (``stress``).
   Fix: a slower reset falling edge (Mresetn 0.42/1 um), so the tail opens
   while Mresetxa and Mresetxb still hold xa and xb. L = 0.5 um still gave
   -17 mV, and L = 2 or 4 um cost resolve time or current on the
   extracted layout. The offset over ten seeds is 3.87 mV after it
   (``nbias_comparator_offset``).

Comparator decision node stranded above VDD
   Cause: with the slower reset edge, decidedmid followed an overshoot of
   decided and was left at 2.00 V for about 50 ns at fast (``stress``,
   -22 mV).
   Fix: decision NMOS of 0.84 um.

Extracted comparator draws three times its schematic current
   Cause: the first layout joined each net by its own metal3 track in the
   channel of each row and by metal4 spines, with VSS shields beside the
   pair nets, which added 247 fF (oa, ob, oab and obb 27 to 30 fF each, the
   common source 48 fF). It drew 5.3 uA at tt and resolved in 19.52 ns at
   slow. Dropping the shields alone gave 189 fF, and a wider track pitch
   210 fF, since the spines grew longer.
   Fix: ``layout/nbias_comparator.tcl`` was redrawn in four rows whose
   neighbours share the channel between them, with the tracks of each
   channel assigned by hand, nets side by side on one track where their
   spans allow, the dummies tied to their own ring in metal1, one body tie
   for each run of rings, and the tail switches in the logic row's well.
   The script checks that no two nets on a track overlap and that no two
   stubs of other nets cross. The wiring is 118 fF and the area 917 um2
   (27.0 x 34.0 um); the comparator draws 3.15 uA at tt and resolves in
   14.32 ns at slow (``signoff run signoff/nbias_comparator.toml``).

Systematic offset of the redrawn comparator
   Cause: the input pair runs at about 1.2 V of overdrive, so each fF of
   imbalance between xa and xb moves the offset by about 29 mV (found by
   making one pair of extracted capacitances equal at a time and bisecting
   the offset again). The first redrawn layout gave +7.6 mV at tt
   (``nbias_comparator_offset`` on the extracted netlist), and a trim on xa
   that nulled tt still left +1.42 mV at fast, more than the 1 mV of the
   resolve bench, because oab coupled to ob and not to oa.
   Fix: oa and ob share one track, left and right of the centre line, in
   three of the four channels they cross, with two spines each; two empty
   tracks keep the common source and VSS off xa and xb; xa runs 0.8 um
   further out at each end. The offset is -0.11, +0.25 and -0.08 mV at tt,
   fast and slow (no mismatch, extracted), against 0.01 mV on the
   schematic. With one empty track it was -0.36, +0.64 and -0.67 mV.
   Since the ob piece of the next note the xa trim is 0.2 um, and the
   offset -0.25, -0.20 and -0.15 mV at tt, fast and slow.

First decision of the extracted comparator
   Cause: the comparator holds its reset state in power-down, with xa, xb,
   oa and ob at 0 V as after any reset, but its common source floats there
   and settles where the tail switch's leakage meets the input pair's. The
   first evaluation after power-down starts with cs at 0.67 V at tt, a
   strobe after three idle cycles at 0.87 V and a back-to-back decision at
   0.98 V (``nbias_comparator_resolve``, extracted). The larger rise of cs
   then weighs the wiring's remaining imbalances differently: the first
   decision after power-down needed +1.61, +3.41 and +0.93 mV at tt, slow
   and fast, an idle strobe +0.57, +0.36 and +0.88 mV, and a back-to-back
   decision +0.08, +0.13 and +0.39 mV (``nbias_comparator_first_offset``,
   extracted, no mismatch). Making every mirror capacitance equal gives
   -0.01 mV for both at every corner. Made equal one pair at a time, cs-oa,
   0.15 fF above cs-ob, moves the power-down figure and hardly the
   back-to-back one: it is half of the difference between them at tt and
   slow.
   Attempts, each on the extracted comparator without mismatch:

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Change
        - Result
      * - Every pair net's stub across all the pair tracks of its channel,
          with the oa and ob tracks of channel 1 out past the xa drains
        - oa-xb still 0.19 to 0.34 fF above ob-xa, back-to-back offset
          -1 to -7 mV; not kept
      * - First oa and ob spines 2.0 um off the centre line, not 0.8 um
        - as above; not kept
      * - cs and tail pulled to VSS in reset (NMOS 0.42/0.15 um each), so
          that every evaluation starts alike
        - every decision needs +8.54 mV at tt: the full rise of cs weighs
          the imbalances still more; not kept
      * - Tail switch driven by its own fast inverter, so that cs charges
          before xa and xb are released; with Mresetn L = 2 um as well
        - power-down minus back-to-back offset from 1.53 to 0.87 and
          0.61 mV at tt, from 3.28 to 2.25 and 1.36 mV at slow; the
          back-to-back offset moved to -1.96 mV, and the tail feeds the
          reset devices during the overlap; not kept
      * - cs metal4 strip over the ob track of channel 1
        - cs-oa rose as much as cs-ob (0.09 fF each); not kept
      * - cs metal4 segment at x = +6.0 um, the mirror image of the cs spine
          down to channel 2
        - ob 0.12, oa 0.06 and xa 0.08 fF to the segment; not kept
      * - The ob piece of the fix below, 3.86 um long, with the 0.8 um xa
          trim
        - -4.37 mV after power-down and -2.80 mV back-to-back at tt: ob-xa
          rose by 0.22 fF; shortened

   Holding cs near 1 V in power-down is not an option: the pair's
   subthreshold current drains it by 0.11 V within 400 ns at tt, and a
   source to replace that would dominate the power-down current.
   Fix: an ob piece of metal3, 1.86 um long, on the empty track below cs in
   channel 1, left of the centre line, joined to the first ob spine
   (``layout/nbias_comparator.tcl``). It takes cs-ob 0.04 fF above cs-oa
   and ob-xa 0.12 fF nearer oa-xb. The xa trim went from 0.8 to 0.2 um to
   keep the back-to-back offset. Figures (extracted, no mismatch):

   .. list-table::
      :header-rows: 1
      :widths: 52 16 16 16

      * - Figure
        - tt
        - slow
        - fast
      * - First decision after power-down (``nbias_comparator_first_offset``)
        - +0.15 mV
        - -0.13 mV
        - +0.06 mV
      * - Strobe after three idle cycles (same bench, ``strobe_offset``)
        - +0.01 mV
        - +0.06 mV
        - +0.06 mV
      * - Third back-to-back decision (same bench)
        - -0.04 mV
        - +0.06 mV
        - -0.04 mV
      * - Offset after three evaluations (``nbias_comparator_offset``)
        - -0.25 mV
        - -0.15 mV
        - -0.20 mV
      * - ``resolve``, all 9 decisions right, worst
        - 6.78 ns
        - 15.42 ns
        - 4.78 ns
      * - Comparator current (``resolve``)
        - 3.20 uA
        - 3.22 uA
        - 4.66 uA
      * - ``comparator`` in the generator, all 18 decisions right, worst
        - 6.68 ns
        - 15.43 ns
        - 4.74 ns

   The worst decision at slow is now the first after power-down, which
   starts from the lowest cs. The current is unchanged: 3.19 against
   3.21 uA at tt with a +2 mV first step, so that both layouts decide
   alike, and 4.66 against 4.72 uA at fast. ``powerdown`` at fast
   (51.83 nA) and ``stress`` at fast (-1.66 mV, against -1.70 mV) are as
   before. At the crossings every decision of ``nbias_comparator_resolve``
   is right (at most 15.03 ns, slow_cold), and the first decision after
   power-down needs -0.13, -0.06 and +0.39 mV at slow_cold, fast_hot_low
   and fast_cold_high (the same bench's deck at those corners, against
   +3.43, +0.18 and +1.91 mV before). Rerun ``make comparator-first-offset``
   and the crossings after any change to the wiring of channel 1.

Keeper of the comparator's latch kicked below ground
   Cause: with the extracted comparator in ``stress`` at fast, stateb was
   held 6.3 mV below ground. When obb falls, it couples into stateb, and go
   dips by 200 mV as the clock generator's gating latch opens onto it and
   kicks stateb through the output inverter. The 0.42 / 2 um keeper that
   holds stateb low restores it slowly.
   Fix: an isolating inverter (Mgobp, Mgobn) drives the output inverter from
   state, so go no longer couples into the keepers, stateb was moved off the
   obb track, and the keepers became 0.42 / 1 um. 0.84 / 1 um keepers no
   longer let Msetgo flip the latch at slow. With the extracted comparator
   the least margin at fast went from -6.3 mV to -1.64 mV; with its
   schematic the generator gives -0.96 mV there, as before.

Power-down breakdown did not close on the extracted comparator
   Cause: with the extracted comparator, ``powerdown`` at fast stopped on
   the closure check of its breakdown by block (shares of 108 nA against
   124 nA from the supply). Summing the saved terminal currents at the
   comparator's nodes left up to 27 nA at cs, decided, xa and xb. ngspice
   saves the drain current of a device that conducts from source to drain
   with the sign of the other direction (checked on single kit devices),
   and the extractor names drain and source in the order it finds them, so
   such devices are common in an extracted netlist.
   Fix: ``nbias/supply.py`` takes the direction of each device from its
   node voltages at every point, and ``powerdown`` saves every node
   voltage. The test case ``xheader`` of ``tests/cases/supply_deck.sp``
   holds such a device. The shares now close within 0.7 nA.

Power-down current set by the comparator's last decision
   Cause: the comparator's latch holds its last decision in power-down,
   and with go low the output inverter's standard-threshold 0.84 um PMOS
   leaked 75 nA at fast (124 nA in all, against 56 nA with go high, where
   the isolating inverter's PMOS leaked 8 nA instead). The breakdown by
   block showed it once it read reversed devices right. A first guess, the
   clock generator's transmission gate on go, was tried with L = 0.5 um
   and carried no current, so it was undone.
   Fix: hvt PMOS in both inverters ahead of go. The generator draws
   48.9 nA at fast with go low, of which the comparator takes 43.3 nA
   (its tail switch 27 nA, the decision PMOS 16 nA), and 0.28 nA at tt.

Regulating current with no load over the stretch row
   Cause: every node of the comparator switches once a cycle at 10 MHz,
   so each fF of its wiring costs about 18 nA. The schematic meets the
   2 uA stretch row at 1.81 uA, of which the comparator itself takes about
   1.4 uA, most of it the channel charge of its 8 um2 input devices; that
   leaves about 10 fF for the wiring.
   Attempts, each with ``noload`` at tt on the extracted comparator:

   1. The first layout, 247 fF: 5.3 uA in the comparator's own bench, so
      about 5.5 uA here (not run in ``noload``).
   2. The same layout without the VSS shields, 189 fF (not run in
      ``noload``: its systematic offset passed 1 mV, and the resolve bench
      stuck at one decision).
   3. The redrawn layout, 118 fF: 2.88 uA.

   The row stayed unmet with 2.88 uA as its best figure until the hold
   mode, in which the comparator decides on one cycle in four once READY
   has risen: ``noload`` at tt now gives 1.48 uA, and the row is met.

Comparator resolve bench gave negative delays
   Cause: the ratioed latch starts in no defined state, so the first
   decision was measured from an output that was already moving.
   Fix: the bench sets the latch state with an initial condition.

Comparator layout stuck at one decision
   Cause: the first layout gave the two halves unequal track neighbours and
   spans. The comparator moves about 9 mV per fF of imbalance between xa and
   xb and 4 mV per fF between oa and ob, so go stuck at either sign of a
   1 mV input.
   Fix, in that first layout: VSS shields around the pairs, mirrored track
   spans and 0.4 um more track on xa. The extracted offset was 0.03 mV at
   each corner. The layout has since been redrawn (see "Systematic offset
   of the redrawn comparator").

Pump's top plate forward-biased early in wake-up
   Cause: each output switch has its gate on the other plate, which sits at
   ground early in wake-up, so it conducts only once its drain falls a
   threshold below its p-well. The same gate drive turns on the other
   plate's ground switch, and a strong one (8 um) pinned that gate at
   ground. The top plate sat 565 mV below VNEG at the fast corner
   (``stress``), and that n+ plate is the emitter of a vertical NPN into
   the deep n-well.
   Fix: lvt output switches of 3 um and ground switches of 4 um, which give
   268 mV at fast held for 1 ns. Wider standard switches (6 or 8 um) gave
   422 to 464 mV and conducted backwards in the dead time, hvt ground
   switches gave 323 mV but 1.5 us more wake-up at slow, and a slower
   falling plate gave 559 mV.

Pump current limit overstressed its gate
   Cause: the drain of the driver's current-limit NMOS dips 53 mV below
   ground at each falling phase edge while its gate sits at VDD, -2.5 mV of
   margin at fast (``stress``).
   Fix: a thick-oxide current limit of 0.42/2 um, which passes the same
   current at fast as the thin one of L = 4 um.

Pump layout failed DRC and LVS
   Cause: the first script placed the MIM capacitors too near the top-plate
   via stacks, left wide metal1 too near the long gate pad, and left the
   current limits' gates open.
   Fix: the script was corrected, and the pump configuration ends in
   SIGNOFF PASS.

Deep n-well diodes held the output below its threshold
   Cause: the kit's pw2dn and ps2dn cards set a series resistance of
   900e-12 ohm with no rs_int to clear it, the fault already met with the
   well diode pw2nd. Placed at the top level with the drawn areas, the
   pw2dn diode passed 3.4 uA of garbage current between VDD and VNEG at
   tt while reverse-biased by 2.8 V, measured with zero-volt sources on
   each block's VNEG pin in a copy of ``regulate``. The output then sat
   near -1.0 V with the pump stopped for microseconds and 1 mV of ripple,
   and wake-up at slow moved by 0.8 us.
   Fix: spice/nbias_pump_wells.spice gives the two diodes the kit's
   parameters and corner switches without the series resistance.
   ``regulate`` at tt then gives -0.991 V and 24.7 mV of ripple again.

Delay resistors gave a false operating point at slow
   Cause: the clock generator's four res_xhigh_po delay resistors drove the
   operating point of the whole generator at slow into values near
   2e166, and ngspice reported an error in dynamic gmin stepping
   (``stress`` at slow), which voids a run.
   Fix: res_high_po of 0.35 um and L = 114 um, about the same 100 kohm.
   The handover lag is 10.8 ns at tt, 14.2 ns at slow and 10.5 ns at fast
   (``nbias_clkgen_timing``).

Power-down current 521 nA at the fast corner
   Cause: ``powerdown`` now breaks the supply current down by block, from
   each MOS device's saved terminal currents. At fast the pump took 452 nA,
   the comparator 62 nA and the clock generator 8 nA. In power-down one
   bottom plate is parked low, and its standard-threshold 4 um driver PMOS
   leaks 0.51 uA at ff, 105 C, against 0.1 nA for an hvt one.
   Fix: hvt PMOS in both stages of both pump drivers. The whole generator
   then draws 47.7 nA at fast in the sign-off run (pump extracted), of
   which the comparator takes 42.1 nA and the clock generator 5.2 nA, and
   wake-up at the slow corner moved by less than 1% (``nbias_pump_wake``).
   Parking both plates high in power-down instead, with standard pull-ups,
   added a transfer at every bias_en edge and left a top plate 0.5 V below
   ground before the first handover, so it was not kept.

Comparator drew 5.9 uA at the fast corner
   Cause: after the tail stops, the winning output sags to about 1.5 V, and
   at 1.98 V a standard-threshold inverter PMOS behind it conducts for the
   rest of the cycle.
   Fix: high-threshold PMOS in the output inverters, which gives 2.1 uA at
   fast.

Divider null 20 mV above -1.000 V at the slow corner
   Cause: the first divider switch, a pfet_01v8 of 8/0.15 um with its n-well
   at VDD, had about 40 kohm at ss, -40 C with 1.0 V of gate drive.
   Fix: a pfet_01v8_lvt of 16/0.35 um, about 1 kohm there. The null is now
   -985.9 mV at all three corners (``nbias_divider_null``).

Power-on bench forward-biased the clamp's body junction
   Cause: the first ``nbias_clamp_poweron`` bench kept a 1 uA leakage sink
   into VNEG with VDD at 0 V, which drove VNEG up to 0.73 V. The junctions
   that the sink stands for have no bias while the supply ramps.
   Fix, then: the power-on benches carried no leakage sink. That left the
   startup row unable to fail (see "Startup row could not fail"), and both
   power-on benches now carry a sink that scales with the supply.

Supply current read two microamps high
   Cause: the benches powered their own clock driver, a kit buf_4, from the
   generator's VDD source, so its switching current at 10 MHz was counted as
   the generator's. ``powerdown`` read 2078 nA at tt.
   Fix: the bench's own gates have a supply of their own, and i(vdd) is the
   generator's current alone.

Output at +0.43 V before the first clamp
   Cause: the benches started the 1 uA leakage sink at time zero, while the
   output was still unclamped, so the operating point charged VNEG until the
   well diode conducted. The clamp then saw its body 0.58 V above its drain,
   which the stress check counted as forward bias.
   Fix: the leakage starts once the reset has clamped the output, at 300 ns.

Output at +0.5 V through the whole supply ramp
   Cause: ``poweron`` held VREF at 1.0 V while VDD ramped from zero. The
   divider switch's gate cannot be driven high without a supply, so VREF
   reached VNEG through the divider and held it at half the reference.
   Fix: the reference ramps with the supply in every bench, as a reference
   on the same rail does. The datasheet must state that VREF may not lead
   VDD.

Overstress at the fast corner (open)
   Cause: at the fast corner the supply is 1.98 V, exactly the thin-oxide
   rating that ``stress`` applies to every terminal pair. Every node that
   swings rail to rail therefore has no margin, and one held 1 mV past a
   rail for 1 ns fails. Such nodes are found in every block and in the
   kit buffers at the top level: while a neighbouring node moves, coupled
   current flows through the driver's on-resistance and holds its output
   about 1 mV past the rail (the comparator's oab and obb, for example,
   while oa and ob rise together).
   Attempts, each with ``stress`` at fast:

   1. Own gates with junction areas in the clock generator, and a ratioed
      latch in the comparator: the least margin went from -240 mV to
      about -0.9 mV, with about 540 items between 0 and -1 mV.
   2. A slower reset edge and wider decision NMOS in the comparator: its
      own items went from -15 mV at the crossings to -1 to -2 mV. Wider
      hvt pull-ups did not help, since their channel capacitance grows as
      their resistance falls.
   3. The same run with reltol = 1e-4, vntol = 1e-7 and abstol = 1e-13 in
      place of the defaults gave -0.874 mV against -0.908 mV, so the
      figure is the circuit's and not the simulator's tolerance.
   4. An isolating inverter ahead of go and keepers of 0.42 / 1 um in the
      comparator's latch (see "Keeper of the comparator's latch kicked below
      ground"): -0.96 mV with the comparator's schematic, -1.64 mV with its
      extracted layout, where oab is held 1.6 mV above VDD while oa rises
      slowly from a small input.

   The row stays unmet at fast, -1.69 mV with both drawn blocks
   extracted and the hvt output inverters, and is listed in ``signoff/pending``. It is met at tt and
   slow.

Clamp on within two cycles of a pump cycle after a short RST_N pulse
   Cause: the asynchronous reset set the state to OFF, whose clamp rose at
   the next edge, and the two-cycle reset delay covered only resets that
   lasted two edges. The sequencer bench saw it in RUN and STOP.
   Fix: clamp_on rises only two idle cycles after the last pump cycle that
   may have run, from a copy of the pump enable that RST_N does not clear.
   clamp_on and that history have no reset, so RST_N must be held low for
   four rising edges at power-up; every bench now holds it for 450 ns.

Pump enabled with the divider off
   Cause: EN seen low in UNCLAMP and high again in STOP went on to BIAS and
   RUN with bias_next never set, so the pump ran with the comparator clock
   stopped (sequencer bench, divider-before-pump check).
   Fix: every stop now drains, so STOP always leads to DRAIN with the
   divider on.

READY rose with the reference missing after 620 cycles
   Cause: READY counted 20 enabled pump cycles over the whole wake. With
   VREF at 0 V the pump runs only when the 1 uA load lifts the output above
   ground, and those single cycles added up to 20 after about 620 cycles
   (the model, 5,000 cycles).
   Fix: a wake is judged at its first skip: READY rises only if at least
   20 enabled cycles ran before it, and otherwise stays low until the next
   wake. Every wake now starts from wells that the clamp has held for eight
   cycles (a record of clamp_on that RST_N does not clear), so a wake from a
   present reference always ramps from ground. READY now stays low for all
   3,000 cycles of the bench's missing-reference case, and the longest wait
   for READY in the bench fell from 377 to 55 cycles.

Comparator figure blind to its input
   Cause: the comparator's measurement took the first edge of go within
   50 ns of each evaluation and dropped an evaluation where go did not
   move, and never read vfb. Fed inverted decisions, or only 2 of 15, it
   gave the same delay.
   Fix: each evaluation's expected decision comes from vfb - vzero at the
   comparator clock's rising edge (go high when vfb is above vzero), go is
   read at a logic level at the end of the evaluation, and a wrong or
   missing decision counts as unresolved over the whole 100 ns. The post
   prints decisions_wrong. ``tests/test_post.py`` feeds it correct,
   inverted and missing decisions.

Startup row could not fail
   Cause: ``poweron`` had no leakage sink, and the d_cosim bridges read
   their inputs at 35% and 65% of the final supply, so the sequencer saw
   no CLK until 6.5 us into a 10 us ramp. The clamp gate had no drive
   until the level shifter's thick PMOS conducted, so VNEG was unclamped
   for most of the ramp.
   Fix: the sink scales with the supply, the bridges read at fixed levels
   of 0.175 and 0.325 V, and two 5 x 5 um MIM capacitors (gate to VDD,
   gate_b to VNEG) bring the level shifter up with the clamp on. ``poweron``
   gives 9.7 mV at tt, 18.7 mV at slow and 5.6 mV at fast.

Output lifted during a slow supply ramp (open)
   Cause: the thick-oxide clamp conducts only above about 0.5 V of supply,
   while the sink, scaled with the supply, charges 100 pF from the start.
   A 100 us ramp at fast gives 32.2 mV, a 300 us ramp 74.5 mV at 0.50 V of
   supply, and a 1 ms ramp (``make poweron-fast-1ms``) passed 50 mV at about
   0.2 V of supply and stopped on a time step too small at 145 us. The
   kit's native 3.3 V NMOS was rejected as a second clamp, since its
   threshold of about -0.02 V at tt would let it conduct in regulation with
   its gate at VNEG.
   Fix: none yet; listed as poweron_slow_ramp.

Prescaler stuck in the strobe state
   Cause: the first prescaler held each slave node with a weak keeper
   inverter (L = 1 um), about as strong as the hvt PMOS writing through the
   slave gate. slave1 settled at 0.61 V, the state never left the strobe,
   and in hold the first gate stayed open and the pump ran every cycle
   (``nbias_clkgen_hold`` at tt).
   Fix: clocked feedback in place of the keepers (next note).

Dynamic prescaler nodes held past the rails
   Cause: when the prescale clock turned a master gate off, the channel
   charge of its conducting device landed on the floating master node, which
   sat at -0.20 V and 1.95 V for the whole 50 ns low half at tt.
   Fix: both flip-flops are static latches with clocked feedback, so the
   prescaler has no dynamic stage. This costs current (see "Prescaler
   current over its budget").

Gated enables held 1 mV past VDD at fast
   Cause: compare, window_enable and strobe_enable, driven through
   transmission gates, took the kicks of cclk_n and CLK and stayed 1.0 to
   1.2 mV above VDD for 1 ns or more (internal nodes of the clock generator
   saved at fast over 3.3 us).
   Fix: compare_on buffers the comparator clock gate's NMOS, and minimum
   inverters isolate the gate enables. The worst node is now strobe_enable
   at 0.5 mV.

Prescaler current over its budget (open)
   Cause: with two static flip-flops one of them changes state every cycle,
   and the cycle that the row reads, the second after a strobe, takes
   24.2 fC at tt: 7.1 fC in the prescale clock's inverter, which drives
   eight transmission-gate gates, 8.0 fC in the state logic, most of it
   window_next charging master1, and 8.5 fC in the flip-flops. The clock
   generator and the pump draw 0.242 uA between strobes at tt against the
   0.15 uA of the hold budget (``nbias_clkgen_hold``), 0.247 uA at slow
   and 0.326 uA at fast. At slow 0.049 uA of it is the pump's: the tail
   of a pumping strobe's precharge, 135 nA in the second cycle after the
   strobe and 9 nA in the third, read from the same run; the pump draws
   0.01 nA in that cycle after a skipping strobe. Outside hold its two
   latches on cclk add about 0.09 uA to the ungated current.
   Tried, as counters with the same state logic and loads on a prescale
   clock from the bench's CLK driver (today's counter there: 24.4 fC in
   that cycle and 25.3 fC a cycle on average at tt):

   - Two negative-edge TSPC stages: 17.3 fC in that cycle at tt with each
     clocked device at the rail side of its stack, 18.7 fC with it at the
     output side. Stack and precharged nodes sit up to 0.31 V past a rail
     for over 1 ns at every corner, and at fast the counter divides by
     three and draws up to 259 fC a cycle, since hot leakage empties its
     dynamic nodes within a half cycle. No TSPC stage holds its state with
     the clock parked, as normal mode and power-down need.
   - Latches written by NMOS stacks into cross-coupled pairs, the masters
     footed on the prescale clock and the slaves on its inverse: they count
     at every corner with no node past a rail and cut the inverter's share
     to 3.4 fC, but take 34.8 fC a cycle at tt (30.1 at slow, 41.9 at
     fast), since every flip fights the pair.
   - Pass-gate latches without the inverse clock: with cross-coupled pairs
     33.2 fC a cycle at tt, the writes dragging stage_held to 1.13 V; with
     keepers over 4 um always-on devices the counter never leaves its first
     state. Transmission-gate writes over the same keepers take 50.8 fC and
     hold storage nodes 8 to 22 mV past a rail.
   - A 0.5 to 4 um device in series with each master feedback inverter:
     no saving, and master nodes held up to 10 mV past a rail.
   - window_next passed from stage_n through a gate with a pull-up, in
     place of stage_held and its inverter: 0.248 uA at tt in
     ``nbias_clkgen_hold``, since stage_n then charges master1 as well.

   Fix: none yet; listed. The inverse clock and one flip-flop toggle with
   its fan-out take about 16 fC of that cycle, so no static divide-by-four
   of minimum devices clocked from CLK at 10 MHz reaches the 15 fC a cycle
   of the budget, and no dynamic one both holds its state parked and stays
   within the rails. The row needs about 0.25 uA at tt for this prescaler,
   or a prescaler clocked below CLK.

Rising bottom plate does not lead at the plates (open)
   Cause: the dead time of 0.8 ns at ph1 and ph2 is used up at the plates,
   because the rising plate's current-limited driver starts about 0.8 ns
   after the falling plate's. Read from the rising plate leaving 10% of the
   supply to the falling one leaving 90% (``nbias_clkgen_timing``,
   plate_lead_rise_ns and plate_lead_fall_ns), the plate lead is -0.05 ns at tt
   and +0.02 to +0.03 ns at fast with the pump's schematic, and -1.11 ns at
   tt, -1.56 ns at slow and -0.61 ns at fast with its extracted layout (CI);
   the planted fault gives -0.53 ns on the schematic. A longer dead time
   gains less than its own length: while the other plate is still high,
   the rising plate's output switch holds its top plate at VNEG, so the
   rising plate leaves 10% only once its driver is fully on, 3.3 to 3.6 ns
   after ph1 at tt and 6.0 to 6.4 ns at slow (2.6 and 3.7 ns with the
   0.8 ns dead time).

   Tried: a longer RC stage, and two stages whose pull-down runs through
   the pump driver's thick-oxide current limit (nfet_g5v0d10v5, 0.42 um),
   so that the dead time grows from fast to slow as the rising plate's
   delay does (lead_n, then dead1, falls at the limit's current into a MIM
   capacitor; an hvt PMOS receives lead_n, and two inverters restore lag).
   Plates' lead after the rising / falling CLK edge in ns, pump extracted;
   the full bench for the drawn stage and for 2.2 and 2.25 um, the deck cut
   short after the measured cycle for the others.

   .. list-table::
      :header-rows: 1
      :widths: 46 18 18 18

      * - Dead-time stage
        - tt
        - slow
        - fast
      * - As drawn: res_high_po_0p69 of L = 56 um, 3 x 3 um MIM
        - -1.11 / -0.99
        - -1.56 / -1.53
        - -0.61 / -0.53
      * - res_high_po_0p35 of L = 114 um, 4 times the resistance
        - -0.03 / -0.10
        -
        -
      * - res_high_po_0p35 of L = 171 um
        - +0.95 / +0.46
        - +0.03 / -0.21
        - +1.80 / +1.38
      * - res_high_po_0p35 of L = 228 um
        -
        - +1.46 / +0.15
        -
      * - as above, receiver PMOS of 1.68 um
        -
        - +1.28 / +0.32
        - +2.89 / +3.04
      * - Two starved stages, limit L = 2 um, 3 x 3 um MIM each
        -
        - 0.00 / -0.04
        - +0.63 / +0.80
      * - as above, 3.4 x 3.4 um MIM
        - +1.25 / +0.92
        - +0.87 / +0.52
        -
      * - limit L = 4 um, 2.3 and 2.6 um MIM
        -
        - +1.14 / +1.89
        - +1.03 / +2.08
      * - limit L = 4 um, 2.2 and 2.25 um MIM (dead time 3.75, 5.91 and
          2.73 ns after the rising CLK edge)
        - +0.85 / +0.84
        - +0.56 / +0.56
        - +0.78 / +1.33
      * - limit L = 4 um, 2.0 and 1.9 um MIM
        -
        -
        - +0.31 / +0.62
      * - limit L = 4 um, 1.75 and 1.7 um MIM
        - -0.03 / -0.05
        - -0.23 / -0.23
        - +0.07 / +0.26
      * - Two cells of starved driver, capacitor, receiver and buffer, NMOS
          gate capacitors of 0.7 and 1.2 um2
        -
        - -0.47 / +0.28
        -

   The stage with 2.2 and 2.25 um MIM meets 0.4 ns at every corner, but
   fails ``stress`` at fast with -8.7 mV: in the first handover of a
   wake-up, with VNEG near ground, the rising top plate is not held, and
   its edge lifts the held bottom plate above VDD through the
   cross-coupled switches for as long as both plates are high (b2 held
   8.7 mV past the rating of MDN2). With 2.0 and 1.9 um MIM it held 3.8 mV,
   and with 1.75 and 1.7 um the least margin stays the comparator's
   (-1.65 mV; -1.70 mV as drawn), where the plates' lead at fast is only
   0.07 / 0.26 ns. The starved stages also held dead1 8 mV below ground
   while lead_n fell onto its limited pull-down (MT3, -4 mV).

   A plates' lead costs charge too, since both plates are high for longer and
   the rising plate's output switch conducts backwards. With the 2.2 and
   2.25 um stage the generator draws 3.46 uA regulating at tt against
   2.82 uA and wakes in 4.44 us against 4.14 us, with the same mean
   (-0.988 V against -0.991 V) and ripple (24.4 mV against 25.0 mV); at
   slow it wakes in 7.90 us, against 6.66 us and the limit of 8 us. Driven
   with the same overlap at ph1 and ph2, the pump's transfer bench gives
   0.885 pC a transfer at tt against 1.116 pC, and 0.565 pC at slow,
   below the 0.66 pC of its row. Even the stage with 1.75 and 1.7 um MIM
   draws 3.13 uA regulating at tt, with 27.9 mV of ripple and a wake-up of
   4.20 us.

   Fix: none yet; the dead-time stage is as drawn, the dead-time rows
   still read ph1 and ph2, and the plate figures are printed beside them
   and listed as review:plate_lead. A lead of 0.4 ns at fast needs the
   pump to keep the held plate at VDD while the other top plate rises
   unclamped, or a dead time kept short for the first cycles of a wake-up.

READY never rose into a small well
   Cause: READY needed 20 enabled pump cycles before the first skip, and a
   smaller well reaches its threshold sooner. With less than about 74 pF
   on VNEG at fast (53 pF at tt, 31 pF at slow) every wake was judged short
   and READY stayed low.
   Fix: READY needs 8 enabled pump cycles before the first skip. The model
   at the fast corner's parameters raises READY down to 30 pF and misses it
   at 25 pF; a wake into 50 pF runs about 13 pumped cycles there, and with
   the reference missing the first skip still comes after one cycle. The
   stated load range is 50 to 110 pF (the model at slow wakes in 6.98 us
   into 110 pF). The sequencer bench wakes into 50 and 110 pF, and the row
   ``wakeup_smallest_well`` wakes the transistors into 50 pF at fast.

Wake past the band in the smallest well (open)
   Cause: a transfer moves a 50 pF well about 30 mV at fast, twice as far
   as the 100 pF of the sign-off rows. The decision at a CLK falling edge
   that first finds VNEG short of the threshold still lets the second
   transfer of its own cycle and both transfers of the next one run, so
   the wake ends about three transfers past the threshold. In the sign-off
   run after the comparator's ob piece (``wakeup`` at 50 pF, fast,
   transistors) READY rose with VNEG at -1.068 V, and VNEG came back
   inside -1.060 V 0.39 us later; the wake-up of 2.62 us still meets its
   row. The sign-off run before the ob piece, whose comparator decided
   0.45 mV apart at fast, ended at -1.042 V, so the overshoot depends on
   where the last decision falls in the cycle. With the capacitor on the
   divider's top node (see "Comparator fed by the divider decided -1 mV
   the wrong way") the sign-off run ends at -1.033 V. At 50 pF the lowest
   output is -1.024 V at tt (``wakeup``), and regulating at fast the ripple
   is 57.0 mV and the mean -0.996 V (``regulate``, no mismatch).
   Fix: none yet; the datasheet states the overshoot, and the item is
   listed as review:small_well_overshoot. A smaller transfer at the end of
   a wake, or READY held until the output is back inside the band, are the
   next steps.

Clamp rose one cycle early after RST_N in settled hold
   Cause: RST_N unparks a clock parked high, and with CLK low that makes a
   falling edge at the same instant as RST_N cleared pump_next, so
   pump_requested could sample the cleared value while the clock
   generator's latch still took the cycle. The final netlist on the kit's
   zero-delay cell models gave 10 failed checks over RST_N pulses started
   every 2.5 ns of the cycle (``tb/netlist.sh``); the RTL bench did not
   show it.
   Fix: pump_next is cleared at a rising edge only, from RST_N as well as
   from the synchronised reset, so it is known from the first edge of the
   power-up reset. The netlist test gives 0 failures with zero-delay and
   unit-delay flops, and pump_en itself still clears at once.

Flow's power report clocked the parked sequencer
   Cause: ``flow/power.tcl`` passed CLK through the park gate in settled
   regulation, which the RTL parks, and reported 0.30 uA.
   Fix: the report holds the park gate's output high in both settled
   modes. The sequencer draws 62.5 nA in settled hold (most of it go
   toggling its input buffer once a strobe) and 5.2 nA in settled
   power-down at typical.

Sequencer drew 62.9 nA in settled power-down
   Cause: synthesis mapped the clock's park gate CLK | park into a nand2b
   with CLK on its inverted input, and that inverter toggled at 10 MHz with
   the clock parked (flow power report at typical).
   Fix: the park gate is the kit's or2_1 with CLK on its own input under
   synthesis, as the clock gate is the kit's dlclkp_1. The sequencer then
   drew 5.3 nA in settled power-down (flow bench in CI).

Sequencer drew 0.68 uA in settled regulation
   Cause: in regulation the clock was gated but not parked, so CLK drove the
   park gate, its clock net and the clock gate's CLK pin every cycle.
   Fix: the clock is also parked once regulation has settled, and EN or
   RST_N falling reopens it at once. The flow bench in CI then gave
   0.30 uA, most of it go toggling its input buffer and the logic behind
   it.

Reset release reached the flops unsynchronised
   Cause: RST_N's rising edge cleared the flops' asynchronous resets at any
   point of the clock cycle; the flow could only bound it.
   Fix: a two-flop reset synchroniser: RST_N still clears every flop at
   once, and its release reaches them on a clock edge.

Flow's final report hung on a dummy load
   Cause: the image step of the final report stopped with GUI-0111 on the
   open output net of a dummy load that clock-tree synthesis had added, and
   then waited with no end.
   Fix: ``-dont_use_dummy_load`` in CTS_ARGS, which then also has to name
   the buffers (clkbuf_2 and clkbuf_4).

EN to READY missed its timing bound
   Cause: a 10 ns bound on the asynchronous inputs EN and RST_N counted the
   10 ns output delay inside it, and EN to READY missed by 1.01 ns.
   Fix: the bound is 20 ns.

Flip-flop leakage of 9.5 uA at -1 V well bias
   Cause: the ``.op`` of one dfxtp_1 landed on the slave latch's
   metastable point, where both halves of an inverter conduct, and the
   kit's cell netlist has no junction areas, so gmin set the rest.
   Fix: the bank deck steers each latch with ``.nodeset`` and checks Q,
   simulates the kit's layout extracted with its junction areas, and uses a
   gmin of 1e-16 S: 8.5 pA a flop at tt.

Comparator delay measured one evaluation late
   Cause: started from its operating point, the extracted comparator needs
   more than 1 mV for its first decision.
   Fix: the model's comparator deck times the third to sixth evaluations.

Model's holding current included the ramp
   Cause: with the planted half-size flying capacitors, the slow wake-up
   (12.7 us) ran into the 10 us window over which the model averaged the
   holding current.
   Fix: each model cycle holds EN high for 25 us.

Model bench stopped on its own wake-up deck
   Cause: the model's transistor wake-up was cut to end 1 us after READY
   with ngspice's stop condition, to shorten CI, and the bench's log check
   took the pause that the stop prints ("tran simulation interrupted") for a
   failed run, so the model bench exited with 1 at tt.
   Fix: ``log_faults`` in ``nbias/model.py`` accepts an interruption only
   right after "condition met: stop" and "pause requested", and still fails
   every other one (cases ``ngspice_stopped.log`` and
   ``ngspice_interrupted.log`` in ``tests/test_model.py``). The wake-up at
   tt is 4.1439 us as before.

Divider-fed comparator bench gave 0.34 mV for 1 mV
   Cause: the first ``comparator_divider`` held VNEG through 100 ohm, as
   ``comparator`` does. While the pump ran every cycle its mean current,
   about 7 uA, dropped 0.7 mV across that resistance, so vfb sat 0.35 mV
   below the operating point's null and the inputs before the decisions
   read +0.34 and -1.61 mV at tt instead of +1 and -1 mV.
   Fix: VNEG is held through 10 ohm, which with 100 pF still takes each
   transfer's kick away within the cycle. The inputs now read 0.90 to
   1.15 mV at every corner, and the row comparator_divider_overdrive fails
   an input above 1.5 mV.

Model bench stopped on a retry message
   Cause: ngspice reports a pause with the last message it holds. At slow,
   with the divider's top-node capacitor, a convergence retry earlier in the
   model's transistor wake-up left "Too many iterations without
   convergence", which ngspice printed in place of "pause requested" when
   READY met the stop condition. The run went on and wrote its raw file,
   but the log check took the pause for a failed run.
   Fix: ``log_faults`` accepts an interruption right after "condition met:
   stop" whatever message ngspice gives with it (case
   ``ngspice_stopped_retry.log``). An interruption without a stop
   condition still fails.

Comparator fed by the divider decided -1 mV the wrong way
   Cause: the evaluation's kick reaches both inputs as common mode, about 8
   mV at tt, but vzero's two replica capacitors return to ground while
   vfb's upper capacitor returns to the divider's top node, held only by
   the divider switch and the reference's 2 kohm. For the first nanoseconds
   vfb has about half of vzero's capacitance to an AC ground, so the inputs
   moved 3.25, 1.60 and 4.49 mV apart within 2 ns of the comparator clock's
   rise at tt, slow and fast, and every decision at -1 mV went the wrong
   way (a 5.25 us version of ``comparator_divider`` with ten strobes in
   hold: 11 of 22 decisions wrong at tt, 11 of 21 at slow and 11 of 22 at
   fast, comparator extracted). ``comparator`` and
   ``nbias_comparator_resolve`` drive the inputs from ideal networks whose
   upper ends are sources, so there the kick was common mode.
   Fix: a 50 pF MOS capacitor (nfet_01v8, 1640 x 4 um in 328 fingers) holds
   the top node to ground, so vfb takes the kick as vzero does. The inputs
   now move 0.13, 0.08 and 0.20 mV apart within 2 ns, and every decision is
   right: 6.84, 15.38 and 4.84 ns at tt, slow and fast (CI run of
   ``comparator_divider``). With ideal capacitors on the top node, in the
   5.25 us version, the inputs moved 0.30 mV apart at tt and 0.43 mV at
   fast with 20 pF, 0.14 and 0.18 mV with 50 pF, and 0.085 mV at tt with
   100 pF. The reference charges the capacitor at each wake, about 50 pC,
   with a time constant of about 150 ns through 2 kohm and the switch (an
   estimate from the two resistances). The regulated mean at tt moved from
   -0.991 to -0.985 V (``regulate``), since the threshold no longer carries
   the kick, and the ripple at fast from 29.1 to 34.9 mV. The regulating
   current at tt read 3.13 against 2.80 uA: in hold the pump runs one burst
   of about 3.3 pC every 1.6 to 2.0 us, and the 10 us window of
   ``regulate`` now holds six bursts where it held five. Between bursts
   both runs draw the same current.

No break-even sleep time at any corner (open)
   Cause: the bank of 8,000 dfxtp_1, whose p-wells make the 100 pF that
   the benches load VNEG with, saves 2.1 nA at tt, -5 pA at slow and
   1.04 uA at fast between 0 V and -1.000 V well bias (model bench), while
   the generator draws 3.3 to 5.1 uA holding the wells with the bank's own
   well current as its load. The kit's high-density cells leak little, and
   the -1 V bias cuts their subthreshold current less than it costs to
   make.
   Fix: none in the circuit; the model bench prints ``breakeven_found = 0``
   in place of a sleep time, and the item is listed in ``signoff/pending``.
   A break-even needs a bank that leaks far more (hotter, or lower-threshold
   cells) or a generator that holds the wells for well under a microamp.

Longer runs
-----------

These runs stay outside CI. Each is a make target, and its log lands in
``build/runs``. The first seven rows were run on the first cut, every block
a schematic, and were not run again after the changes recorded above, so
their figures are those of the first cut. The rows from ``make crossings``
on were run on the present design with the pump and the comparator
extracted, except ``make comparator-offset``, which runs the comparator's
schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Target
     - What it runs
     - Result
   * - ``make wakeup-slow``
     - ``wakeup`` at the slow corner (R1, R8)
     - 6.09 us into the band, READY at 6.52 us. Met.
   * - ``make wakeup-fast``
     - ``wakeup`` at the fast corner (R5)
     - 3.28 us, lowest output after settling -1.015 V. Met.
   * - ``make stress-slow``
     - ``stress`` at the slow corner (R1)
     - Least margin +18.7 mV held, -35.7 mV raw. Largest forward bias
       484 mV. Met on the held level.
   * - ``make stress-fast``
     - ``stress`` at the fast corner (R1, R5)
     - Least margin -240 mV held, -298 mV raw, at the floating stack node
       of a kit nand2 in nbias_clkgen. The pump's top plate forward-biases
       its p-well junction by 565 mV early in wake-up. Failed, listed.
   * - ``make wakeup-fast-mismatch``
     - ``wakeup`` at the fast corner over ten fixed seeds (R3)
     - Wake-up 3.26 to 3.28 us. Lowest output after settling -1.036 to
       -1.009 V, so every trough stays within 60 mV. Met.
   * - ``make release-reset``
     - ``release`` at tt driven by RST_N with EN high (R4)
     - 0.28 us to within 50 mV of ground. The clamp turned on 2.6 us after
       the last pump phase edge, since the pump was skipping at the time.
       Met. RST_N falling in the middle of a transfer is left to the
       sequencer bench.
   * - ``make wakeup-no-reference``
     - ``wakeup`` at tt with VREF at 0 V (R9)
     - READY stayed low for the whole 12 us run and VNEG stayed within
       31 mV of ground. The wake-up figure itself has no value, as
       intended.
   * - ``make crossings``
     - ``stress``, ``wakeup`` and the shortest bench of each block at five
       crossings of the ranges, with the pump and the comparator extracted
       (see the table below)
     - Every block works at every crossing. The extracted comparator
       first missed the first of its decisions at 1 mV in
       ``nbias_comparator_resolve`` at four crossings and at tt; since the
       fix in "First decision of the extracted comparator" it makes every
       decision at every crossing (rerun of that bench alone). ``stress`` misses by -2.8 mV at fast_cold_high and -3.0 mV
       at ff_passives_slow, rail items as at the fast corner. Listed under
       the overstress row. The pump's first handovers forward-bias the
       output switch by 419 to 748 mV, listed as
       review:pump_forward_bias.
   * - ``make stress-fast-cold``
     - ``stress`` at ff, 1.98 V, -40 C with slow passives (F1)
     - Part of ``make crossings``: -3.0 mV held, -156 mV raw, against
       -343 mV held before the clock generator's own gates. Failed, listed.
   * - ``make comparator-offset``
     - ``nbias_comparator_offset`` at tt over ten seeds (F3)
     - Sigma 3.87 mV, samples -4.25 to +8.59 mV. Met against 4 mV.
   * - ``make wakeup-fast-mismatch``
     - ``wakeup`` at the fast corner over ten fixed seeds (R3), present
       design
     - Wake-up 3.096 to 3.103 us. Lowest output after settling -1.036 to
       -1.006 V, so every trough stays within 60 mV. Met.
   * - ``make release-reset``
     - ``release`` at tt driven by RST_N with EN high (R4), present design
     - 0.58 us to within 50 mV of ground; the clamp turned on 4.0 us after
       the last pump phase edge. Met.
   * - ``make wakeup-no-reference``
     - ``wakeup`` at tt with VREF at 0 V (R9), present design
     - READY stayed low for the whole run and VNEG stayed between -35 and
       +5 mV. The wake-up figure has no value, as intended.
   * - ``make model-cycles``
     - the model over 1,000 sleep-wake cycles at tt
     - Every wake 3.98 us and 0.235 nJ, READY raised in every cycle, mean
       output -0.995 V. The cycles are alike since each starts from the
       same parked power-down. No break-even (listed).
   * - ``make model-offset-spread``
     - the model's regulation over 500 comparator offsets, 3.87 mV sigma,
       seed 1, at tt
     - Mean output -0.995 V with 7.4 mV sigma, means from -1.018 to
       -0.975 V, lowest and highest output -1.029 and -0.964 V; none outside
       -1.000 V +/- 60 mV. Met.
   * - ``make comparator-first-offset``
     - ``nbias_comparator_first_offset`` at tt, slow and fast, extracted,
       no mismatch (also in CI, row ``strobe_offset``)
     - Strobe after three idle cycles +0.01, +0.06 and +0.06 mV; third
       back-to-back decision -0.04, +0.06 and -0.04 mV; first decision
       after power-down +0.15, -0.13 and +0.06 mV. All meet 1 mV (before
       the ob piece: +0.57, +0.36, +0.88; +0.08, +0.13, +0.39; +1.61,
       +3.41, +0.93 mV).
   * - ``make poweron-fast-1ms``, and ``poweron`` at fast with 100 us and
       300 us ramps
     - ``poweron`` at the fast corner with the supply ramped over 1 ms,
       100 us and 300 us (F8)
     - 100 us: 32.2 mV, met. 300 us: 74.5 mV at 0.50 V of supply, missed.
       1 ms: VNEG passed 50 mV at about 0.2 V of supply and stood at 94 mV
       at 140 us, when ngspice stopped on a time step too small at 145 us.
       Listed as poweron_slow_ramp.
   * - ``make wakeup-during-release``
     - ``wakeup`` at the slow corner with EN falling at 9 us, from
       regulation, and rising again 0.5 us later, in the middle of the
       release (F11)
     - The second wake waits through the drain and the clamp record and
       enters the band 7.29 us after EN rises again, against 8 us and the
       7.7 us estimated in review; READY at 7.82 us. Met, so the path was
       not shortened. Run before the hold mode, which does not act on
       this path.

Crossings
---------

``make crossings`` runs every bench below at each crossing. The corners are
slow_cold (ss, 1.62 V, -40 C), fast_hot_low (ff, 1.62 V, 105 C),
fast_cold_high (ff, 1.98 V, -40 C), ss_passives_fast (ss, 1.62 V, -40 C,
low resistance, high capacitance) and ff_passives_slow (ff, 1.98 V, -40 C,
high resistance, low capacitance). The pump and the comparator are extracted
and every other block is its schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_cold_high
     - ss_passives_fast
     - ff_passives_slow
   * - ``stress`` least margin, held (mV)
     - +282.9
     - +304.0
     - -2.8
     - +277.4
     - -3.0
   * - ``stress`` largest forward bias, held (mV)
     - 748
     - 519
     - 423
     - 748
     - 419
   * - ``wakeup`` time (us), limit 8
     - 6.05
     - 4.59
     - 3.69
     - 5.59
     - 4.04
   * - ``wakeup`` lowest output after settling (V)
     - -1.011
     - -1.003
     - -1.028
     - -1.014
     - -1.029
   * - ``nbias_clkgen_timing`` lag, rise / fall (ns)
     - 14.8 / 14.6
     - 11.0 / 10.9
     - 9.9 / 9.8
     - 14.9 / 14.7
     - 9.5 / 9.5
   * - ``nbias_clkgen_timing`` dead time, rise / fall (ns)
     - 1.14 / 1.30
     - 0.73 / 0.86
     - 0.70 / 0.69
     - 1.17 / 1.37
     - 0.67 / 0.65
   * - ``nbias_pump_wake`` time to -0.94 V (us)
     - 5.22
     - 3.78
     - 2.91
     - 4.73
     - 3.26
   * - ``nbias_comparator_resolve`` at 1 mV (ns), every decision right
     - 15.03
     - 6.92
     - 4.64
     - 15.03
     - 4.64
   * - ``comparator_divider`` at 1 mV (ns), every decision right
     - 15.37
     - 7.07
     - 4.78
     - 15.37
     - 4.78
   * - ``comparator_divider`` inputs apart 2 ns into an evaluation (mV)
     - 0.089
     - 0.118
     - 0.166
     - 0.092
     - 0.161
   * - ``nbias_divider_step`` DC ratio
     - 0.5034
     - 0.5034
     - 0.5034
     - 0.5035
     - 0.5034
   * - ``nbias_clamp_release`` to -50 mV (ns)
     - 252
     - 325
     - 171
     - 252
     - 171

The two ``comparator_divider`` rows come from ``signoff sim
benches/crossings/crossings.toml comparator_divider``, run with the 50 pF
capacitor on the divider's top node. The other rows were made before that
capacitor was added and were not run again.
