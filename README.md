# Nbias

Nbias is a negative well-bias generator for the always-on domain of a SKY130
power-management chip. In sleep it holds the isolated p-wells of retention
registers at -1.000 V to cut their leakage, and in power-down it releases them
to ground. A single-stage, gate-cross-coupled negative charge pump with two
cap_mim_m3_1 flying capacitors pulls the wells down. A res_xhigh_po unit
divider from the 1.000 V reference puts its midpoint at 0 V when the output is
at the target, and a PMOS-input StrongARM comparator reads that midpoint once a
clock cycle and lets the next pump cycle run or skips it. A thick-oxide clamp
holds the wells at ground in power-down, and a SystemVerilog sequencer orders
the clamp, the divider, the comparator and the pump. Once READY has risen, the
sequencer raises hold and the comparator decides on every fourth clock cycle
only: a divide-by-four prescaler of own devices in the clock generator opens
its first gate on strobe cycles, so between strobes nothing in the clock
generator, the comparator or the pump drivers toggles. EN falling, RST_N and
every wake drop hold at once. The pump core and the comparator are drawn in
Magic and extracted.

```
 VREF ──[divider switch]──┬── R ──┬── R ──┬──────────────┬──► VNEG (p-wells: 100 pF,
                          └── Cc ─┤── Cc ─┘              │      well diode, 0 to 1 uA)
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
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | always-on supply of every block and the deep n-wells |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 1.000 V | reference, drawn only while the divider is connected; it must be valid before EN rises |
| CLK | input | VDD | 10 MHz clock |
| RST_N | input | VDD | asynchronous reset of the sequencer, low at power-up |
| EN | input | VDD | high to hold the wells at -1.000 V, low to release them |
| READY | output | VDD | high while the output is regulated |
| VNEG | output | -1.06 to 0 V | well bias |

## Results

The figures below come from the sign-off runs `signoff run signoff/nbias.toml`,
`signoff run signoff/nbias_pump.toml` and `signoff run signoff/nbias_comparator.toml`
that CI makes, at the worst of the three corners (tt: 1.8 V, 27 C; slow: ss,
1.62 V, -40 C, high resistance, low capacitance; fast: ff, 1.98 V, 105 C, low
resistance, high capacitance). In the whole-generator benches the pump core and
the comparator are simulated from their extracted layouts (capacitance only,
with the pump's deep n-well diodes beside it) and every other block from its
schematic, the sequencer in d_cosim.

| Figure | Run and bench | Limit | Result | Worst corner | From |
|---|---|---|---|---|---|
| Mean output in regulation, 1 uA, in hold | nbias, regulate | -1.000 V +/- 60 mV | -0.985 V at tt; -0.983 to -0.989 V over corners | slow | pump and comparator extracted, rest schematic |
| Mean output, ten mismatch seeds | nbias, regulate | -1.000 V +/- 60 mV | -0.972 to -1.007 V | tt | pump and comparator extracted, rest schematic |
| Output ripple, 1 uA, in hold | nbias, regulate | 60 mV | 34.9 mV | fast | pump and comparator extracted, rest schematic |
| Supply current regulating, 1 uA, in hold | nbias, regulate | 6.5 uA | 3.13 uA | tt | pump and comparator extracted, rest schematic |
| Output excursion as the 1 uA sink steps on in hold | nbias, loadstep | 60 mV | 16.7 mV | fast | pump and comparator extracted, rest schematic |
| Wake-up into -1.000 V +/- 60 mV, 1 uA | nbias, wakeup | 8 us | 6.66 us | slow | pump and comparator extracted, rest schematic |
| Wake-up with the threshold moved +36 mV | nbias, wakeup | 8 us | 4.14 us | tt | pump and comparator extracted, rest schematic |
| Wake-up into 50 pF of well | nbias, wakeup | 8 us | 1.99 us; lowest output -1.033 V (overshoot listed) | fast | pump and comparator extracted, rest schematic |
| Release to within 50 mV of ground | nbias, release | 2 us | 0.79 us | fast | pump and comparator extracted, rest schematic |
| Output during a 10 us supply ramp, 1 uA sink scaled with VDD | nbias, poweron | 50 mV | 18.7 mV | slow | pump and comparator extracted, rest schematic |
| Supply current in power-down, reached through a release | nbias, powerdown | 50 nA | 0.76 nA | tt | pump and comparator extracted, rest schematic |
| Least margin to a device rating | nbias, stress | 0 mV | -1.69 mV at fast (unmet, listed); +173 mV at tt, +281 mV at slow | fast | pump and comparator extracted, rest schematic |
| Comparator, 1 mV at 0 V, through ideal resistors and capacitors, pump running | nbias, comparator | 20 ns | 15.4 ns, all 18 decisions right | slow | comparator extracted |
| Comparator, 1 mV at 0 V, fed by the divider, every cycle and in hold | nbias, comparator_divider | 20 ns | 15.4 ns, all 18 decisions right; the kick moves the inputs at most 0.20 mV apart in 2 ns | slow | comparator extracted, divider and clock generator schematic |
| Comparator, 1 mV at 0 V, alone | nbias_comparator, resolve | 20 ns | 15.4 ns, all 9 decisions right | slow | extracted |
| Pump charge per transfer into -1.0 V | nbias_pump, transfer | 0.66 to 2.4 pC | 0.739 to 1.481 pC | slow | extracted |
| Pump phase dead time at ph1 and ph2, both CLK edges | nbias, nbias_clkgen_timing | 0.4 ns | 0.72 ns | fast | pump extracted, clock generator schematic |
| Comparator clock pulses per strobe window in hold | nbias, nbias_clkgen_hold | exactly 1 | 1 | | pump and comparator extracted, clock generator schematic |
| Shortest comparator clock pulse in hold | nbias, nbias_clkgen_hold | 45 ns | 49.5 ns | slow | pump and comparator extracted, clock generator schematic |
| Clock generator and pump between strobes | nbias, nbias_clkgen_hold | 0.15 uA at tt | 0.242 uA (unmet, listed) | tt | pump and comparator extracted, clock generator schematic |
| Power-down current, stretch | nbias, powerdown | 300 nA | 52.0 nA | fast | pump and comparator extracted, rest schematic |
| Regulating current with no load, stretch | nbias, noload | 2 uA | 1.48 uA | tt | pump and comparator extracted, rest schematic |
| Wake-up, model against transistors | nbias, model | 15% | 4.1% | fast | model; transistors with pump and comparator extracted |
| Wake-up in the model | nbias, model | 8 us | 6.43 us | slow | model |
| Failed checks, sequencer bench and reset test | nbias, sequencer | 0 | 0 | | Icarus, around the model |
| Unknown outputs after reset | nbias, sequencer | 0 | 0 | | Icarus |
| Failed checks, routed sequencer netlist under RST_N | nbias, flow | 0 | 0 | | Icarus, kit cell models |
| Routing and DRC violations of the sequencer | nbias, flow | 0 | 0 | | OpenROAD flow |
| Sequencer worst slack, 5% derate | nbias, flow | 0 ns | 0.240 ns slow, 0.100 ns fast | | OpenROAD flow |

The supply currents are the transistors' alone, since d_cosim draws no
current. The flow's power report at typical adds 62.5 nA for the
sequencer in settled hold and 5.2 nA in settled power-down.

In hold the comparator decides on one CLK cycle in four (the model bench
prints comparator_duty = 0.25 at every corner). Before the hold mode, with
a decision every cycle, the same benches read 4.53 uA regulating at tt and
2.88 uA with no load. In hold
the pump runs one burst every 1.6 to 2.0 us at tt, so the regulating
current read over the 10 us window of `regulate` moves by about 0.33 uA
with the number of bursts that the window holds. `powerdown` also prints
the current of each block. At the fast corner the comparator takes 42.9 nA
of the 52.0 nA and the clock generator 4.6 nA.

These rows miss, each after recorded attempts (see `doc/design_notes.rst`),
and are listed in `signoff/pending`:

- Overstress at 1.98 V, hot and cold, by about 3 mV at most: -1.69 mV at
  the fast corner (105 C) and -2.8 mV at ff, 1.98 V, -40 C, or -3.0 mV there
  with slow passives (`make crossings`, run before the hold mode). The cause
  is the same: the supply equals the 1.98 V rating of the thin-oxide
  devices, and rail nodes held about 1 mV past a rail for over 1 ns fail it.
- The clock generator's current between strobes, 0.242 uA at tt against the
  0.15 uA that the hold budget gives it.

The model bench finds no break-even sleep time at any corner: a bank of
8,000 kit flip-flops, whose p-wells make the 100 pF load, saves at most
1.04 uA (fast) under -1.000 V of well bias, less than the 2.20 uA that the
generator draws in hold with the bank's own well current as its load (1.54
uA at tt). The hold mode took that draw down from 5.14 uA at fast and
3.33 uA at tt. This is listed in `signoff/pending` with the other open
items: a supply ramp slower than about 100 us at fast, the comparator's
current against its first budget, the rising bottom plate, which does not
lead the falling one, and the wake into a 50 pF well at fast, which can
end past the band, since about three transfers follow the decision that
first sees the threshold.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
characteristics over the three corners, timing, energy per wake and the
integration rules.

The results of the longer runs outside CI, including the five crossings of the
supply, temperature and process ranges, are in `doc/design_notes.rst`.

## Layout

The pump core and the comparator are drawn by short Magic Tcl scripts
(`layout/nbias_pump.tcl`, `layout/nbias_comparator.tcl`) with Magic's device
generators. Both are clean in Magic's and the kit's KLayout DRC and match their
schematics in LVS. `make layout-plots` draws the pictures below from the built
GDS.

| Block | Size | Contents |
|---|---|---|
| nbias_pump | 106.5 x 61.4 um | two 27 x 27 um MIM flying capacitors and the two switch halves mirrored about the centre; the output switches in one deep n-well with a guard ring, p-well on VNEG and deep n-well on VDD |
| nbias_comparator | 27.0 x 34.0 um | four rows mirrored about the centre: the input pair as dummy A B B A dummy with the latch PMOS, the latch NMOS with the reset switches, and two rows of logic; neighbouring rows share their wiring channel, and oa and ob share one track wherever they can |

![Pump core layout](doc/nbias_pump_layout.png)

![Comparator layout](doc/nbias_comparator_layout.png)

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Dead-time receiver of the clock generator fed ahead of its RC | tests/faults/clkgen_no_dead_time.patch | nbias, row clkgen_dead_time_rise |
| Input-pair finger wired to the wrong input | tests/faults/comparator_swapped_finger.patch | nbias_comparator, LVS |
| Both flying capacitors drawn and netlisted at half their size | tests/faults/pump_half_flying_capacitor.patch | nbias_pump, row charge_per_transfer (0.52 pC at tt, 0.36 pC at slow) |
| Clamp raised in the same cycle as pump_en falls | tests/faults/sequencer_clamp_same_cycle.patch | nbias, row sequencer_bench |
| READY raised on the 20th pumped cycle, with the output still on its ramp | tests/faults/sequencer_ready_early.patch | nbias, row sequencer_bench |

The pump's fault runs in the pump's own configuration, in 12 s; in nbias it would rerun the
model bench at three corners. The model's wake-up follows the charge per transfer in its own
test (tests/test_model.py, case model_flat_pump_half), which feeds it a table and not an
extracted pump.

## Getting started

You need the SKY130 kit under `PDK_ROOT`, ngspice, xschem, Icarus Verilog,
Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under
`FLOW_HOME`, Python 3 and the `signoff` command, which judges every figure of the
specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every item still failing is listed in `signoff/pending`.

To run the generator at the typical corner and plot its wake-up, regulation
and timing (`doc/wakeup.png`, `doc/ripple.png`, `doc/timing.png`):

```
make plots
```

The target makes its own Python environment in `build/venv` from
`requirements.txt`, as `.ci/run` does.

To build everything, run the measurement tests and the whole sign-off, which is
what CI runs on every landing:

```
bash .ci/run
```

`bash .ci/run` makes the Python environment (`make venv`) and then runs
`make check`, the project's test command.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: nbias_clkgen, nbias_pump, nbias_comparator, nbias_divider, nbias_clamp |
| spice/ | the top level nbias, its wire-load estimates and the pump's deep n-well diodes |
| layout/ | Magic scripts of the pump core and the comparator, and the picture script |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model, its sleep-wake run and the typical parameter file (see model/README.md) |
| tb/ | the sequencer bench and reset test in Icarus (see tb/README.md) |
| flow/ | the sequencer's stock OpenROAD flow: configuration, constraints and script |
| benches/ | ngspice decks of the sign-off, block, crossing and model benches |
| nbias/ | measurement code (numpy, scipy) |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the generator, the pump and the comparator, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

The longer runs that stay outside CI are make targets (`make longer`), and
their results are kept in `doc/design_notes.rst`.
