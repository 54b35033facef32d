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

The table of results is filled from the sign-off run.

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
