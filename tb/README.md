# Sequencer bench and reset test

The sequencer (`rtl/nbias_sequencer.sv`) is checked by two Icarus simulations of its RTL and
one of its routed netlist. The bench, `nbias_sequencer_tb`, drives the real-number model
`nbias_model`, which runs the sequencer's own RTL and closes the loop through the comparator's
`go`, so every mode change acts on a modelled output. The reset test, `nbias_sequencer_reset`,
drives the sequencer alone in four lanes that power up on their own, with `go` from a
fixed-seed stimulus that is high in about seven cycles of ten. The netlist reset test,
`nbias_sequencer_netlist`, drives the flow's final netlist on the kit's cell models. All three
use the same timing checks, `nbias_sequencer_checks`.

## READY and hold

READY rises at the first skip of a wake if at least 8 enabled pump cycles ran before it, and
otherwise stays low until the next wake. A wake from ground into the smallest stated well runs
about 13 pump cycles at the fast corner before its first skip, and a wake with the reference
missing skips after one.

| Well capacitance on VNEG | Bound | From |
|---|---|---|
| 50 pF, smallest | READY rises down to 30 pF at fast and misses at 25 pF | model at fast, `+well_capacitance_pf` |
| 110 pF, largest | wake-up 6.98 us at slow in the model, about 7.2 us on transistors (the model wakes 3.3% sooner at 100 pF), against 8 us | model at slow, `+well_capacitance_pf` |

hold rises one rising edge after READY, at the edge that parks the sequencer's clock in settled
regulation, and needs no clock edge after that. EN falling and RST_N low drop it at once, as
they drop READY. It is low at every wake, since READY is. While hold is high the clock
generator lets the comparator decide on every fourth CLK cycle only.

## Reset

You must hold RST_N low for at least four CLK rising edges at power-up, with CLK running.
clamp_on and the pump history that times it have no reset, because RST_N must not raise the
clamp while a pump cycle that the clock generator's latch has taken is still running. They
are unknown until those four edges have passed. From then on every output is known, and a
later RST_N pulse of any length, down to a glitch, keeps them known.

| Output | At RST_N falling | While RST_N is low |
|---|---|---|
| pump_en, bias_en | low at once | low |
| READY, hold | low at once | low |
| clamp_on | unchanged | high from the third rising edge after the last pump cycle that may have run |

RST_N falling in settled hold unparks the sequencer's clock at once, which makes a falling edge
at the gated clock if CLK is low. The pump plan that the pump history samples at that edge
(pump_next) is therefore cleared only at a rising edge, never at once, so the history still
counts a pump cycle that the clock generator's latch may take at the next rising edge.

The whole-generator benches in `benches/` and the model's run hold RST_N low for 450 ns,
five rising edges.

## Running

```
make sequencer-bench
```

runs `tb/run.sh`, which compiles both RTL simulations into `build/tb` (or `$SIGNOFF_DIR` when
signoff runs it as the command bench `sequencer`), runs the reset test, the bench on
`model/params/tt.params` and the bench's load range cases (`+only_loads`) on
`model/params/fast.params` and `model/params/slow.params`, and prints `failures = N` (all runs together) and
`unknown_outputs = N`. Set `NBIAS_PARAMS` to run the bench on another parameter file. The
script exits non-zero if a compilation or a simulation fails or a figure line is missing.
Each failed check is printed as it happens, with its time.

`tb/netlist.sh NETLIST [FOLDER]` runs the netlist reset test on a netlist of the flow, once with
zero-delay kit cells and once with a unit delay in every flop, and prints
`netlist_failures = N`. The flow bench runs it on its final netlist.

## Checks

| Check | Rule |
|---|---|
| Clamp before pump | clamp_on is low at every enabled pump cycle (pump_en high at a CLK rising edge) and fell at least two cycles before it |
| Pump before clamp | clamp_on rises at least two cycles after the end of the last enabled pump cycle |
| Divider before pump | bias_en is high at every enabled pump cycle |
| READY | rises only after at least 8 enabled pump cycles, only with EN and RST_N high, and is low 1 ps after EN or RST_N falls |
| READY at its target | VNEG is within -1.000 V +/- 60 mV at every READY rise (bench) |
| hold | high only while READY is high, low 1 ps after EN or RST_N falls, low at every CLK edge while RST_N is low, and low as the clamp turns off for a wake |
| Hold | READY and hold stay high for 400 cycles of hold, the output stays in band, and the comparator decides 100 times (bench) |
| Release from hold | after EN falls, pump_en falls after three rising edges and clamp_on rises at the sixth, as without hold (bench) |
| Netlist clamp | clamp_on rises at least two cycles after the end of every cycle at whose rising edge pump_en was high or had fallen within 5 ns (netlist reset test) |
| Known outputs | no output, hold included, is x or z from the fourth rising edge of the power-up reset on |
| Settled power-down | 40 cycles after the last change of EN or RST_N, no edge at the gated clock or the parked clock for 20 cycles |
| Settled regulation | three cycles after READY rises, no edge at the gated clock or the parked clock for 20 cycles |
| Wake-up | READY rises within 150 cycles of EN from settled power-down, and within 1,000 cycles after any other change |
| Missing reference | with VREF at 0 V and 1 uA of load, READY stays low for 3,000 cycles after EN rises, at 100 pF and at 50 pF |
| Load range | a wake into 50 pF and into 110 pF raises READY within 150 cycles, at tt, fast and slow |

Every wake starts from wells that the clamp has held for eight cycles, so a wake from a
disturbed state takes a release and a full ramp; the limit of 1,000 cycles after a
disturbance is loose on purpose.

## Cases

| Part | Cases |
|---|---|
| Bench, each state | OFF, UNCLAMP, BIAS, RUN before READY, RUN after READY, STOP and DRAIN, each while CLK is high and while it is low, with an EN step, EN pulses of 20 and 60 ns, RST_N low for five cycles and RST_N pulses of 20 and 60 ns (84 cases) |
| Bench, wake-up sweep | EN low for one to three cycles at each of the first ten cycles of a wake-up, from parked power-down and from OFF just after a reset (60 cases) |
| Bench, release sweep | EN high again at 19 points of a release, through STOP, DRAIN and OFF (19 cases) |
| Bench, hold | an EN step, an EN pulse of 60 ns, RST_N low for five cycles and an RST_N pulse of 20 ns at each of the four cycles of the strobe, while CLK is high and while it is low (32 cases) |
| Bench, other runs | power-up, one wake-up with 400 cycles of hold and a release, the missing reference at 100 and 50 pF, wakes into 50 and 110 pF, and a wake-up with no load |
| Bench at fast and slow | power-up, wakes into 50 and 110 pF, the missing reference at 50 pF |
| Reset test | in each state at both clock levels, RST_N pulses of 0.5, 20, 40, 60, 140, 450 and 2,000 ns, and EN moved while RST_N is low, in four lanes: RST_N released just after the fourth edge while CLK is high or low, after 20 cycles with EN high, and with CLK starting high |
| Netlist reset test | RST_N pulses of 0.5, 20, 60, 450 and 2,000 ns from settled hold, starting every 2.5 ns over the whole cycle (200 cases), with zero-delay and unit-delay flops |

## Results

The figures below come from `bash tb/run.sh` with the parameter files of the three corners,
from `signoff sim signoff/nbias.toml sequencer --corner tt`, which gave the same, and from `bash tb/netlist.sh` on the final netlist of
`signoff sim signoff/nbias.toml flow --corner tt`.

| Figure | Result | From |
|---|---|---|
| failures | 0 | bench (195 cases, tt; load range cases, fast and slow) and reset test |
| unknown_outputs | 0 of 397,015 output samples | reset test |
| netlist_failures | 0, with zero-delay and with unit-delay flops (200 cases each) | netlist reset test |
| READY after EN from settled power-down, 1 uA, 100 pF | 44 cycles, VNEG -1.002 V | bench, tt |
| READY into 50 pF | 27 cycles and 20 enabled pump cycles (the skip included), VNEG -0.988 V at tt; 21 and 14, -1.022 V at fast; 39 and 32, -1.008 V at slow | bench |
| READY into 110 pF | 48 cycles and 41 enabled pump cycles at tt; 36 and 29 at fast; 76 and 69 at slow | bench |
| Longest wait for READY | 55 cycles | bench, tt |
| READY with the reference missing, 1 uA | low for all 3,000 cycles, at 100 and 50 pF at tt and at 50 pF at fast and slow | bench |
| Hold, 400 cycles at 1 uA | 100 decisions, output -1.007 to -0.981 V | bench, tt |

## Planted faults

Each is applied with `patch -p1` to a copy of the project in `build/`, never to the product.

| Fault | What it does | Result on a copy |
|---|---|---|
| `tests/faults/sequencer_clamp_same_cycle.patch` | raises the clamp at the first rising edge after pump_en falls | 740 failed checks: bench 274, fast and slow 6, reset test 460 |
| `tests/faults/sequencer_ready_early.patch` | raises READY on the 20th pumped cycle of a wake, not at its first skip | 249 failed checks: bench 243 (READY with VNEG at -0.569 V in 222 of them), fast and slow 6 |

The netlist reset test on a netlist whose pump plan was cleared at once by RST_N gave 10
failed checks with zero-delay cells (the clamp one cycle after a cycle that may have run), and
none with unit-delay flops, whose clock path then wins the race.

