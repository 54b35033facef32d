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
the clamp, the divider, the comparator and the pump.

```
 VREF ──[divider switch]──┬── R ──┬── R ──┬──────────────┬──► VNEG (p-wells: 100 pF,
                          └── Cc ─┤── Cc ─┘              │      well diode, 0 to 1 uA)
                                  │ vfb                  │
 CLK ──► clkgen ──cmp_clk──► comparator ◄── replica (0 V) │
          ▲   ▲                   │ go                   │
          │   └───────────────────┤                      │
          │ pump_en   ph1, ph2 ───┼──► pump ─────────────┤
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

Every figure below comes from the schematics (leaf cells as xschem netlists,
the sequencer in d_cosim) in the sign-off run `signoff run signoff/nbias.toml`,
with the worst corner of the three (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -40 C;
fast: ff, 1.98 V, 105 C). Nothing is drawn or extracted yet, so the two rows
that the specification states on the extracted layout are met on the
schematic only.

| Figure | Bench | Limit | Result | Worst corner |
|---|---|---|---|---|
| Mean output in regulation, 1 uA | regulate | -1.000 V +/- 60 mV | -0.988 V at tt; -0.986 to -0.991 V over corners | slow |
| Mean output, ten mismatch seeds | regulate | -1.000 V +/- 60 mV | -0.974 to -1.004 V | tt, seed 1 |
| Output ripple, 1 uA | regulate | 60 mV | 33.8 mV | fast |
| Supply current regulating, 1 uA | regulate | 6.5 uA | 2.76 uA | tt |
| Wake-up into -1.000 V +/- 60 mV, 1 uA | wakeup | 8 us | 6.09 us | slow |
| Wake-up with the threshold moved +36 mV | wakeup | 8 us | 4.10 us | tt |
| Release to within 50 mV of ground | release | 2 us | 0.79 us | fast |
| Output during the supply ramp | poweron | 50 mV | 5.6 mV | slow |
| Supply current in power-down | powerdown | 50 nA | 1.6 nA | tt |
| Comparator, 1 mV at 0 V | comparator | 20 ns | 4.56 ns | slow |
| Least margin to a device rating | stress | 0 mV | -240 mV (unmet, listed in `signoff/pending`) | fast |
| Power-down current, stretch | powerdown | 300 nA | 521 nA (unmet) | fast |
| Regulating current with no load, stretch | noload | 2 uA | 1.60 uA | tt |

The real-number model, the sequencer's own bench and flow, the layouts and the
planted faults are not built yet, so their rows stand in `signoff/pending`.
The supply currents are the transistors' alone. d_cosim draws no current for
the sequencer, whose share will come from the flow's power report.

## Getting started

You need the SKY130 kit under `PDK_ROOT`, ngspice, xschem, Icarus Verilog,
Python 3 and the `signoff` command, which judges every figure of the
specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every item still failing is listed in `signoff/pending`.

To run the generator at the typical corner and plot its wake-up and regulation
(`doc/wakeup.png`, `doc/ripple.png`):

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
PATH=$PWD/build/venv/bin:$PATH make plots
```

To build everything, run the measurement tests and the whole sign-off, which is
what CI runs on every landing:

```
bash .ci/run
```

`bash .ci/run` installs the Python packages into `build/venv` and then runs
`make check`, the project's test command.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: nbias_clkgen, nbias_pump, nbias_comparator, nbias_divider, nbias_clamp |
| spice/ | the top level nbias and its wire-load estimates |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks of the sign-off and block benches |
| nbias/ | measurement code (numpy, scipy) |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |

The longer runs that stay outside CI are make targets (`make longer`), and
their results are kept in `doc/design_notes.rst`.
