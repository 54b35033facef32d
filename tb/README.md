# Sequencer bench and reset test

The sequencer (`rtl/nbias_sequencer.sv`) is checked by two Icarus simulations. The bench,
`nbias_sequencer_tb`, drives the real-number model `nbias_model`, which runs the sequencer's
own RTL and closes the loop through the comparator's `go`, so every mode change acts on a
modelled output. The reset test, `nbias_sequencer_reset`, drives the sequencer alone in four
lanes that power up on their own, with `go` from a fixed-seed stimulus that is high in about
seven cycles of ten. Both use the same timing checks, `nbias_sequencer_checks`.

## Reset

You must hold RST_N low for at least four CLK rising edges at power-up, with CLK running.
clamp_on and the pump history that times it have no reset, because RST_N must not raise the
clamp while a pump cycle that the clock generator's latch has taken is still running. They
are unknown until those four edges have passed. From then on every output is known, and a
later RST_N pulse of any length, down to a glitch, keeps them known.

| Output | At RST_N falling | While RST_N is low |
|---|---|---|
| pump_en, bias_en | low at once | low |
| READY | low at once | low |
| clamp_on | unchanged | high from the third rising edge after the last pump cycle that may have run |

The whole-generator benches in `benches/` and the model's run hold RST_N low for 450 ns,
five rising edges.

## Running

```
make sequencer-bench
```

runs `tb/run.sh`, which compiles both simulations into `build/tb` (or `$SIGNOFF_DIR` when
signoff runs it as the command bench `sequencer`), runs the reset test and then the bench on
`model/params/tt.params`, and prints `failures = N` (both simulations together) and
`unknown_outputs = N`. Set `NBIAS_PARAMS` to run the bench on another parameter file. The
script exits non-zero if a compilation or a simulation fails or a figure line is missing.
Each failed check is printed as it happens, with its time.

## Checks

| Check | Rule |
|---|---|
| Clamp before pump | clamp_on is low at every enabled pump cycle (pump_en high at a CLK rising edge) and fell at least two cycles before it |
| Pump before clamp | clamp_on rises at least two cycles after the end of the last enabled pump cycle |
| Divider before pump | bias_en is high at every enabled pump cycle |
| READY | rises only after at least 20 enabled pump cycles, only with EN and RST_N high, and is low 1 ps after EN or RST_N falls |
| Known outputs | no output is x or z from the fourth rising edge of the power-up reset on |
| Settled power-down | 40 cycles after the last change of EN or RST_N, no edge at the gated clock or the parked clock for 20 cycles |
| Settled regulation | three cycles after READY rises, no edge at the gated clock or the parked clock for 20 cycles |
| Wake-up | READY rises within 150 cycles of EN from settled power-down, and within 1,000 cycles after any other change |
| Missing reference | with VREF at 0 V and 1 uA of load, READY stays low for 3,000 cycles after EN rises |

Every wake starts from wells that the clamp has held for eight cycles, so a wake from a
disturbed state takes a release and a full ramp; the limit of 1,000 cycles after a
disturbance is loose on purpose.

## Cases

| Part | Cases |
|---|---|
| Bench, each state | OFF, UNCLAMP, BIAS, RUN before READY, RUN after READY, STOP and DRAIN, each while CLK is high and while it is low, with an EN step, EN pulses of 20 and 60 ns, RST_N low for five cycles and RST_N pulses of 20 and 60 ns (84 cases) |
| Bench, wake-up sweep | EN low for one to three cycles at each of the first ten cycles of a wake-up, from parked power-down and from OFF just after a reset (60 cases) |
| Bench, release sweep | EN high again at 19 points of a release, through STOP, DRAIN and OFF (19 cases) |
| Bench, other runs | power-up, one wake-up and release, the missing reference, and a wake-up with no load |
| Reset test | in each state at both clock levels, RST_N pulses of 0.5, 20, 40, 60, 140, 450 and 2,000 ns, and EN moved while RST_N is low, in four lanes: RST_N released just after the fourth edge while CLK is high or low, after 20 cycles with EN high, and with CLK starting high |

## Results

The figures below come from `bash tb/run.sh` with `model/params/tt.params`, and from
`signoff sim signoff/nbias.toml sequencer --corner tt`, which gave the same.

| Figure | Result | From |
|---|---|---|
| failures | 0 | bench (163 cases) and reset test |
| unknown_outputs | 0 of 323,180 output samples | reset test |
| READY after EN from settled power-down, 1 uA | 45 cycles | bench, model |
| Longest wait for READY | 55 cycles | bench, model |
| READY with the reference missing, 1 uA | low for all 3,000 cycles | bench, model |

The planted fault `tests/faults/sequencer_clamp_same_cycle.patch` raises the clamp at the
first rising edge after pump_en falls. On a patched copy in `build/` the bench gave 204 failed
checks and the reset test 460.

The bench ran only on the typical parameters.
