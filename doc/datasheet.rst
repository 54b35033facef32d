Nbias datasheet
===============

Nbias is a negative well-bias generator, a hard SKY130 macro for the
always-on domain. In sleep it holds the isolated p-wells of your retention
registers at -1.000 V, which cuts their leakage; in power-down it releases
them to ground. It runs from one 1.8 V supply, a 1.000 V reference and a
10 MHz clock, and raises READY once the wells are regulated.

A single-stage, gate-cross-coupled negative charge pump with two 1.5 pF MIM
flying capacitors pulls the wells down. A res_xhigh_po unit divider from the
reference puts its midpoint at 0 V when the output is at -VREF, and a
PMOS-input StrongARM comparator reads that midpoint once a clock cycle: its
decision lets the next pump cycle run or skips it. A thick-oxide clamp holds
the wells at ground in power-down. A sequencer in kit standard cells orders
the clamp, the divider, the comparator and the pump, so the clamp and the pump
never conduct together. Once READY has risen, the generator enters hold: the
comparator decides on every fourth clock cycle only, and between its strobes
nothing in the clock generator, the comparator or the pump drivers toggles.

Block diagram
-------------

::

    VREF ──[divider switch]──┬── R ──┬── R ──┬──────────────┬──► VNEG (p-wells)
                             └── Cc ─┤── Cc ─┘              │
                                     │ vfb                  │
    CLK ──► clkgen ──cmp_clk──► comparator ◄── replica (0 V) │
          (prescaler)                │ go                   │
             ▲   ▲                   │                      │
             │   └───────────────────┤                      │
             │ pump_en, hold         │                      │
             │           ph1, ph2 ───┼──► pump ─────────────┤
    EN ──► sequencer ──clamp_on──────┼──► level shifter ──► clamp
    RST_N ──┘  │ bias_en (divider switch, comparator clock)  │
               └──► READY ◄──────────┘ go                   ┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - always-on supply of every block and of the deep n-wells
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VREF
     - input
     - 1.000 V
     - reference; drawn only while the divider is connected
   * - CLK
     - input
     - VDD
     - 10 MHz clock
   * - RST_N
     - input
     - VDD
     - asynchronous reset of the sequencer, low at power-up
   * - EN
     - input
     - VDD
     - high to hold the wells at -1.000 V, low to release them
   * - READY
     - output
     - VDD
     - high while the output is regulated
   * - VNEG
     - output
     - -1.06 to 0 V
     - well bias

Operating conditions
--------------------

The three corners below are the ones at which every figure of this datasheet
was simulated. The crossings of the supply, temperature and process ranges
(slow silicon hot, fast silicon cold) are runs outside CI, recorded in
``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1

   * - Condition
     - slow
     - tt
     - fast
   * - Process, resistors and capacitors
     - ss, high R, low C
     - tt
     - ff, low R, high C
   * - VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - VREF
     - 1.000 V, 2 kohm source
     - 1.000 V, 2 kohm source
     - 1.000 V, 2 kohm source
   * - CLK
     - 10 MHz, 1 ns edges, 300 ohm source
     - 10 MHz
     - 10 MHz
   * - Load on VNEG
     - 100 pF, a 1000 um2 p-well diode, 0 to 1 uA
     - as slow
     - as slow


Electrical characteristics
--------------------------

Every figure below was printed by ``signoff run signoff/nbias.toml``, the
run that CI makes on every landing, at the corner of its column. The pump
core and the comparator were simulated from their extracted layouts
(capacitance only), the clock generator, divider and clamp from their
schematics, and the sequencer in d_cosim behind kit buffer cells. A cell left
empty was not run at that corner: the specification states the figure at
typical only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - slow
     - tt
     - fast
     - Limit
     - Bench
   * - Mean output in regulation, in hold
     - 1 uA load
     - -0.983 V
     - -0.985 V
     - -0.989 V
     - -1.000 V +/- 60 mV
     - regulate
   * - Mean output over ten mismatch seeds
     - 1 uA load
     -
     - -0.972 to -1.007 V
     -
     - -1.000 V +/- 60 mV
     - regulate, samples
   * - Output ripple, peak to peak, in hold
     - 1 uA load
     - 19.6 mV
     - 25.4 mV
     - 34.9 mV
     - 60 mV
     - regulate
   * - Supply current, regulating, in hold
     - 1 uA load
     - 2.91 uA
     - 3.13 uA
     - 3.56 uA
     - 6.5 uA at tt
     - regulate
   * - Supply current, regulating
     - no load
     -
     - 1.48 uA
     -
     - 2 uA at tt, stretch
     - noload
   * - Supply current, power-down
     - EN low, after a release
     -
     - 0.76 nA
     - 52.0 nA
     - 50 nA at tt; 300 nA at fast, stretch
     - powerdown
   * - Wake-up, EN to within 60 mV of -1.000 V
     - 1 uA load
     - 6.66 us
     - 4.14 us
     - 3.11 us
     - 8 us
     - wakeup
   * - Wake-up into 50 pF of well
     - 1 uA load
     -
     -
     - 1.99 us
     - 8 us
     - wakeup
   * - READY after EN rises
     - 1 uA load
     - 7.12 us
     - 4.42 us
     - 3.32 us
     -
     - wakeup
   * - Release, EN falling to within 50 mV of ground
     - no load
     - 0.78 us
     - 0.78 us
     - 0.79 us
     - 2 us
     - release
   * - Output while VDD ramps in 10 us
     - RST_N and EN low, 1 uA sink scaled with VDD
     - 18.7 mV
     - 9.7 mV
     - 5.6 mV
     - 50 mV
     - poweron
   * - Comparator decision, 1 mV at 0 V
     - fed by the divider, pump running, every cycle and in hold
     - 15.4 ns
     - 6.8 ns
     - 4.8 ns
     - 20 ns
     - comparator_divider
   * - Least margin of any device to its rating
     - wake-up, regulation, release
     - +281 mV
     - +173 mV
     - -1.69 mV; -2.8 mV at -40 C (unmet)
     - 0 mV
     - stress

The supply currents are the transistors' alone: d_cosim draws no current for
the sequencer, whose share follows from the flow's power report under
`Sequencer`_. In ``comparator_divider`` the extracted comparator is fed by
the divider and clocked by the clock generator as the top level connects
them, and its input is read 2 ns before the comparator clock rises. A
decision counts as its whole evaluation (100 ns, or 400 ns in hold) when it
goes the wrong way. Every decision at 1 mV is right at every corner, back to
back and in hold, and the evaluation's kick moves vfb and vzero apart by at
most 0.20 mV within 2 ns. The first decision after power-down is judged with
an ideal divider network (``signoff/nbias_comparator.toml``, resolve), where
it is right at every corner as well.


Timing
------

The sequencer steps every mode change on CLK. The times below are from EN's
edge at tt (``make plots``: ``signoff sim signoff/nbias.toml wakeup regulate
release --corner tt``, pump and comparator extracted, sequencer in d_cosim).

.. list-table::
   :header-rows: 1

   * - Event
     - Wake-up (EN rises)
     - Release (EN falls)
   * - READY
     - rises at the first skip after at least 8 enabled pump cycles:
       4.42 us
     - falls at once: 3 ns
   * - hold (comparator strobed one cycle in four)
     - rises one CLK edge after READY, and the first strobe follows within
       four cycles
     - falls at once, with READY; the clock generator decides every cycle
       again within about one cycle
   * - clamp_on
     - falls after EN is synchronised: 0.32 us
     - rises two cycles after the pump stops: 0.52 us
   * - bias_en (divider and comparator clock)
     - rises one and a half cycles later: 0.47 us
     - falls 25 cycles after the clamp: 2.97 us
   * - pump_en
     - rises two cycles after bias_en: 0.67 us
     - falls after EN is synchronised: 0.27 us

A wake starts only once the clamp has held the wells for eight cycles, so
every wake ramps from ground. If EN falls during a wake, the sequencer stops
the pump, clamps, and starts the next wake from ground. A wake whose first
skip comes before 8 pump cycles, as it does with no reference, keeps READY
low until EN falls and rises again. EN rising again in the middle of a
release waits for the drain and the clamp, and the second wake enters the
band 7.29 us later at the slow corner (``make wakeup-during-release``,
transistors, recorded before the hold mode, which does not act on that
path).

Hold mode
---------

Once READY has risen, the sequencer raises hold and parks its own clock. A
divide-by-four prescaler of own devices in the clock generator then opens
the comparator's clock for one whole low half of CLK in every fourth cycle
(a strobe), and opens the first gate for the following high half only,
so a strobe whose decision asks for a pump cycle runs one whole cycle of two
transfers. Between strobes nothing in the clock generator, the comparator or
the pump drivers toggles, and the comparator's latch holds its last
decision. EN falling, RST_N and every wake drop hold at once. Each strobe
after three idle cycles is a first decision in the comparator's terms, and
its input offset is measured at every corner (``nbias_comparator_first_offset``,
extracted, no mismatch): +0.01 mV at tt, +0.06 mV at slow and +0.06 mV at
fast, so it decides right at 1 mV.

The figures below come from the block bench ``nbias_clkgen_hold`` (clock
generator schematic, pump and comparator extracted, hold moved at both CLK
levels and near both edges) and the whole-generator bench ``loadstep``, in
``signoff run signoff/nbias.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - Limit
   * - Comparator clock pulses in each four-cycle window
     - 1
     - 1
     - 1
     - exactly 1
   * - Shortest comparator clock pulse
     - 49.5 ns
     - 49.8 ns
     - 49.8 ns
     - 45 ns
   * - Phase or gate edges between strobes
     - 0
     - 0
     - 0
     - 0
   * - Clock generator and pump supply between strobes
     - 0.247 uA
     - 0.242 uA
     - 0.326 uA
     - 0.15 uA at tt (unmet)
   * - Clock generator charge per strobe
     - 0.249 pC
     - 0.303 pC
     - 0.454 pC
     -
   * - Output excursion from -1.000 V as the 1 uA sink steps on
     - 14.3 mV
     - 15.4 mV
     - 16.7 mV
     - 60 mV

.. image:: timing.png
   :alt: Wake-up and release timing at tt

.. image:: wakeup.png
   :alt: Wake-up at tt

.. image:: ripple.png
   :alt: Ripple in regulation at tt


Energy per wake and break-even
------------------------------

The real-number model (``model/nbias_model.sv``) takes its parameters from
block runs at each corner, with the pump core and the comparator extracted,
and runs one hundred sleep-wake cycles. Its wake-up agrees with the
transistors' within 4.1% at every corner (row model_agreement, 15%). The
figures come from the model bench of ``signoff run signoff/nbias.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - From
   * - Wake-up
     - 6.43 us
     - 3.98 us
     - 2.98 us
     - model
   * - Wake-up
     - 6.66 us
     - 4.14 us
     - 3.11 us
     - transistors, model bench
   * - Energy per wake, EN rising to wake-up
     - 0.242 nJ
     - 0.235 nJ
     - 0.264 nJ
     - model
   * - Leakage saving of 8,000 dfxtp_1, 0 V against -1.000 V
     - -0.000005 uA
     - 0.0021 uA
     - 1.04 uA
     - transistors (kit cell layout, extracted)
   * - Supply current holding the wells in hold, the bank's own leakage as
       load
     - 1.32 uA
     - 1.54 uA
     - 2.20 uA
     - model
   * - The same before the hold mode
     - 3.15 uA
     - 3.33 uA
     - 5.14 uA
     - model, earlier run

There is no break-even sleep time at any corner. The kit has no retention
flip-flop, so the bank is 8,000 sky130_fd_sc_hd__dfxtp_1, the number whose
p-wells make the 100 pF that the benches load VNEG with. Its leakage falls by
far less under -1.000 V of well bias than the generator draws to hold that
bias, so biasing costs more than it saves for any length of sleep; the
model bench prints ``breakeven_found = 0`` and no sleep time. Biasing pays
only for wells whose leakage falls by more than the holding current above.


Sequencer
---------

The sequencer is synthesisable SystemVerilog (``rtl/nbias_sequencer.sv``)
for sky130_fd_sc_hd, with the kit's clock-gate and OR cells that park its
clock once a mode has settled. ``bash flow/run.sh`` takes it through the
stock OpenROAD flow at the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C,
1.95 V) Liberty corners with a 5% derate; the figures are from the flow bench
of ``signoff run signoff/nbias.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - From
   * - Routing and DRC violations
     - 0
     - flow
   * - Worst slack, slow and fast
     - 0.240 ns, 0.100 ns
     - flow, 5% derate
   * - Supply current, settled hold
     - 62.5 nA
     - flow power report, typical
   * - Supply current, settled power-down
     - 5.2 nA
     - flow power report, typical
   * - Failed checks, routed netlist under RST_N from settled hold
     - 0
     - Icarus, kit cell models
   * - Failed checks of the sequencer bench and reset test
     - 0
     - Icarus, around the model
   * - Unknown outputs after reset
     - 0
     - Icarus

d_cosim draws no current, so add the sequencer's current to the transistor
figures: at tt, 3.13 + 0.06 uA regulating in hold with 1 uA of load
and 0.76 + 5.2 nA in power-down.

Hold RST_N low for at least four CLK rising edges at power-up. clamp_on has no
reset of its own, because RST_N must not turn the clamp on while a pump
cycle is still under way; it rises two idle cycles after the last pump
cycle. RST_N clears pump_en, bias_en and READY at once, and its release
reaches the flops through a two-flop synchroniser.


Integration rules
-----------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Why
   * - Bring VREF up with VDD or after it, never ahead of it, and have it
       valid before EN rises. At each wake VREF charges the divider's 50 pF
       top-node capacitor, about 50 pC, through its source resistance.
     - The divider switch and the comparator input run from VDD; a reference
       ahead of the supply forward-biases the switch's junctions. With no
       reference, the divider's midpoint sits at VNEG/2 and the comparator
       skips from the first cycles; READY then stays low (it needs 20
       enabled pump cycles first), but the wells are not biased. The
       capacitor holds the top node against the comparator's kick, so vfb
       takes the kick as vzero does; through 2 kohm it charges with a time
       constant of about 150 ns (estimate), early in the wake-up.
   * - Keep CLK running from the moment EN changes until READY rises or the
       release has finished (about 3 us after EN falls).
     - The sequencer steps every mode change on CLK. In settled power-down
       it parks its own clock, so CLK may stop there.
   * - Hold RST_N low at power-up, with CLK running, for the minimum reset
       length given under `Sequencer`_.
     - RST_N stops the pump at once and turns the clamp on two cycles later,
       so a pump cycle already under way completes first.
   * - Load VNEG with 50 to 110 pF of well capacitance and 0 to 1 uA of
       leakage into VNEG, and nothing that sources current out of it.
     - READY rises at the first skip after at least 8 enabled pump cycles.
       A well below 50 pF reaches its threshold in too few cycles at fast,
       and READY then stays low (the model at fast still raises it at
       30 pF). A well above 110 pF wakes in more than 8 us at slow (the
       model gives 6.98 us at 110 pF). Every sign-off row runs with 100 pF,
       and the row wakeup_smallest_well with 50 pF at fast. In a small well
       each transfer moves VNEG further, and about three transfers follow
       the decision that first sees the threshold, so the wake can end
       past the band. An earlier sign-off run at fast raised READY with
       VNEG at -1.068 V, which came back inside -1.060 V 0.39 us later; in
       the current one the lowest output is -1.033 V (``wakeup``,
       transistors). With 50 pF at tt the lowest output was -1.024 V, and
       regulating with 50 pF at fast the ripple is 57.0 mV.
   * - Put the retention registers' p-wells in deep n-well tied to VDD,
       with their VNB pins and p-well taps on VNEG and no other tap to
       ground.
     - Only isolated wells can go below ground. The p-well to deep n-well
       junction then sees VDD + 1.06 V, at most 3.04 V, within its 5.0 V
       rating; a p-well tap to ground shorts VNEG.
   * - Check the registers' own devices against their ratings with the well
       bias applied.
     - With VNEG at -1.06 V and VDD at 1.98 V, an NMOS of a register whose
       drain sits at VDD holds 3.04 V from drain to body, and its gate holds
       up to 3.04 V to its body. That is more than the 1.98 V used for this
       macro's own thin-oxide devices, so the registers' cells must be rated
       for it in your process documentation, or the bias must be limited.

Layout
------

The pump core and the comparator are drawn by Magic scripts with the kit's
device generators, are clean in Magic's and the kit's KLayout DRC, and match
their schematics in LVS (``signoff run signoff/nbias_pump.toml`` and
``signoff/nbias_comparator.toml``, both SIGNOFF PASS in CI). The clock
generator, divider, clamp and the top level are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Contents
   * - nbias_pump
     - 106.5 x 61.4 um
     - two 27 x 27 um MIM flying capacitors, the switch halves mirrored about
       the centre, the output switches in one deep n-well
   * - nbias_comparator
     - 27.0 x 34.0 um
     - the input pair common-centroid with dummies, the latch, the reset
       switches and the self-timed tail in four mirrored rows

.. image:: nbias_pump_layout.png
   :alt: Pump core layout

.. image:: nbias_comparator_layout.png
   :alt: Comparator layout


What is not met
---------------

These items stand in ``signoff/pending`` and CI prints them:

- Overstress at 1.98 V, hot and cold: the least margin is -1.69 mV at the
  fast corner (105 C) and -2.8 mV at ff, 1.98 V, -40 C, or -3.0 mV there
  with slow passives (``make crossings``, run before the hold mode). The
  cause is the same: rail nodes held about 1 mV past a rail for over 1 ns
  at the 1.98 V supply.
- The clock generator and the pump draw 0.242 uA between strobes at tt,
  against the 0.15 uA of the hold budget.
- A supply ramp slower than about 100 us at fast lifts VNEG past 50 mV
  before the thick-oxide clamp can conduct (74.5 mV with a 300 us ramp).
- No break-even sleep time, as above.
- The comparator draws about 3.1 uA at tt while it decides every cycle,
  against its first budget of 1.0 uA; in hold that averages to about
  0.8 uA.
- At the pump's bottom plates the rising plate does not lead the falling
  one, although the phases keep 0.72 ns of dead time at fast.
- A wake into 50 pF of well at fast can end past the band, since about
  three transfers follow the decision that first sees the threshold: an
  earlier sign-off run ended at -1.068 V, the current one at -1.033 V.
