# Nbias real-number model

`nbias_model` is a real-number SystemVerilog model of the whole generator. It runs the
sequencer's own RTL (instance `sequencer`) and stands in for the analog blocks with the
figures that the model bench measures on transistors at the same corner. It exists to run
records that are too long for ngspice, such as many sleep-wake cycles and the spread of the
regulation over the comparator's offset.

The blocks are modelled as follows:

- Pump: each enabled CLK cycle makes two transfers, at the handovers that follow the CLK
  rising and falling edges by the clock generator's measured lag (about 10 ns). A transfer
  takes the charge Q(VNEG) from the output, interpolated linearly between the five held
  output levels 0, -0.25, -0.5, -0.75 and -1.0 V, and moves it by Q / (100 pF + dQ/dV), since
  the pump delivers less as the output follows it down. Five levels are needed because the
  output switches limit the early ramp by their threshold, so Q(VNEG) is flat at first and
  falls steeply near -1 V, which one output resistance cannot follow.
- Divider and comparator: at each CLK falling edge while bias_en is high, the midpoint
  VNEG + (VREF - VNEG) * r is compared with the measured input offset, and `go` follows the
  decision after the measured delay at 1 mV of overdrive. The ratio r comes from the
  divider's measured null, and the divider's current from VREF loads the output while
  bias_en is high.
- Hold: while the sequencer's hold is high, a divide-by-four prescaler lets the comparator
  decide only at every fourth CLK falling edge (a strobe), the first at the fourth falling
  edge after hold rises, and `go` holds its last decision between strobes. When hold falls the
  comparator decides every cycle again from the next falling edge.
- Clock gate: a latch that is transparent while CLK is low and closes at the rising edge,
  enabled by pump_en and go, so a whole cycle runs or is skipped. In hold it takes go only in
  the low half of a strobe, so a strobe that asks for a pump cycle runs one whole cycle and a
  held go runs none.
- Load: the well capacitance (100 pF unless `+well_capacitance_pf=N` is given; a bench may
  set `well_capacitance` while it runs) and ILOAD into VNEG. The clamp is a resistance to
  ground while clamp_on is high.
- Supply: IDD is the sum of each block's static current in its present mode plus the
  measured supply charge of each transfer, of each enabled clock cycle and of each comparator
  decision with its ungated clock cycle, averaged over the 1 ns model step.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| CLK | input | logic | 10 MHz clock |
| RST_N | input | logic | asynchronous reset of the sequencer |
| EN | input | logic | high to hold the wells at -1.000 V |
| VREF | input | real | reference, V (0.0 models a missing reference) |
| ILOAD | input | real | leakage of the wells into VNEG, A |
| READY | output | logic | the sequencer's READY |
| VNEG | output | real | well bias, V |
| IDD | output | real | supply current of the analog blocks, A, updated every 1 ns |

The model reads its parameters at time zero from the file named by `+nbias_params=FILE`,
lines of `name = value` with `*` starting a comment, and stops with `$fatal` if the plusarg,
the file, a parameter or a well-formed line is missing. `model/params/tt.params` holds the
typical corner, written by `make model-params` from the model bench at tt.

## Parameters

| Parameter | Deck | Meaning |
|---|---|---|
| pump_charge_LLL_pc | pump | charge per transfer with the output held at -LLL/100 V |
| pump_supply_LLL_pc | pump | pump supply charge per transfer at the same level |
| pump_handover_rise_ns, pump_handover_fall_ns | pump | CLK edge to ph1 or ph2 rising |
| clkgen_strobe_pc | pump | clock generator's charge per ungated CLK cycle with go low, paid at each decision |
| clkgen_cycle_pc | pump | its extra charge per enabled pump cycle |
| clkgen_hold_na | pump | its current in hold with go low, between two comparator clock pulses (from 5 ns after one ends to 5 ns before the next starts) |
| clkgen_powerdown_na | pump | its current powered down |
| pump_idle_na, pump_powerdown_na | pump | pump supply current while skipping at -1.0 V and powered down |
| comparator_offset_mv | comparator | input offset, bisected to 0.05 mV |
| comparator_delay_ns | comparator | slower of the rising and falling decisions at 1 mV overdrive |
| comparator_decision_pc | comparator | supply charge per decision at 10 MHz above the current with its clock stopped, over seven whole periods |
| comparator_powerdown_na | comparator | supply current with its clock stopped, drawn in every mode |
| divider_null_v, divider_current_ua | divider | VNEG at which the midpoint crosses 0 V with VREF = 1.0 V, and the reference current there |
| divider_na, divider_powerdown_na | divider | supply current enabled and powered down |
| clamp_resistance_kohm | clamp | on-resistance at -0.5 V |
| clamp_released_na, clamp_powerdown_na | clamp | supply current with the clamp off and on |
| bank_flops, bank_leakage_0v_na, bank_leakage_1v_na | bank | the flip-flop bank and its supply leakage with the p-wells at 0 and -1.0 V |
| vdd_v | corner | supply voltage |

The bench also prints figures derived from these: the pump's output resistance near -1 V,
from the slope of the charge between -0.75 and -1.0 V at 2e7 transfers a second, and its
parasitic fraction, the share of the supply charge per transfer at -1.0 V that does not
reach the output. It prints `clkgen_strobe_period_cycles`, the CLK cycles between the two
comparator clock pulses of the hold window (4 once the clock generator has its hold mode),
`comparator_ua`, the comparator's current deciding every cycle, and, from the model,
`comparator_duty`, its decisions a CLK cycle over the last 10 us of each wake.

## Flip-flop bank

The kit has no retention flip-flop, so sky130_fd_sc_hd__dfxtp_1 stands in. The bank is 8,000
flops, the number whose p-wells make the 100 pF that every bench loads VNEG with (12.4 fF a
flop at tt: its NMOS junctions and gates from the extracted cell, and 9.6 um2 of p-well over
the deep n-well). The cell is simulated from the kit's layout extracted with its junction
areas, one flop holding 0 and one holding 1, with the clock low and D equal to the stored bit.
The saving is the bank's supply current at 0 V well bias less that at -1.000 V.

Note that a bare `.op` of one dfxtp_1 with VNB at -1 V gives about 9.5 uA at tt, which is no
leakage. The operating point lands on the slave latch's metastable point, where both halves of
an inverter conduct, and a transient from there stays put. The bank deck steers each latch to
its bit with `.nodeset` and checks Q afterwards. The kit's cell netlist also has no junction
areas, so its junctions leak nothing but ngspice's gmin, which at its default of 1e-12 S adds
about as much current as the cell's real leakage and makes the leakage rise with reverse bias.
The deck uses the extracted cell and a gmin of 1e-16 S, below which the figures no longer move.

## Running

| Command | What it runs | Time on one core |
|---|---|---|
| `signoff sim signoff/nbias.toml model --corner tt` | the model bench: block decks, 100 cycles of the model, the transistor wake-up | 3 to 4 minutes a corner |
| `make model` | compiles the model's sleep-wake run into build/model | seconds |
| `make model-cycles` | 1,000 sleep-wake cycles on model/params/tt.params, log in build/runs | about 2.5 minutes |
| `make model-offset-spread` | regulation over 500 comparator offsets drawn with 3.87 mV sigma, log in build/runs | about 1.5 minutes |
| `make model-params` | reruns the model bench at tt and rewrites model/params/tt.params | 3 to 4 minutes |

`model/params/fast.params` and `model/params/slow.params` hold the fast and slow corners,
written the same way from the model bench at those corners, for the sequencer bench's load
range cases.

The sleep-wake run (`model/nbias_model_run.sv`) takes `+cycles=N` (100 by default) and
`+iload=A` (1e-6 by default). Each cycle holds EN high for 25 us and low for 10 us. The
wake-up is measured as in the wakeup bench, from EN rising until the output stays within
60 mV of -1.000 V. The wake energy is the supply energy from EN rising to that point. The
break-even sleep time divides the energy of a cycle above the steady draws by the bank's
saving less the generator's extra draw while it holds the wells. The bench runs the model a
second time with the bank's own well current as the load (`idd_hold_bank_ua`), since the
benches' 1 uA is far more than the bank's wells leak.

## Results

From the model bench at each corner in the CI run of `signoff run signoff/nbias.toml`, with
the pump core and the comparator extracted and the other blocks from their schematics, the
clock generator with its hold mode (`clkgen_strobe_period_cycles = 4` at every corner).

| Figure | tt | slow | fast | From |
|---|---|---|---|---|
| Wake-up | 3.98 us | 6.43 us | 2.98 us | model |
| Wake-up | 4.14 us | 6.66 us | 3.11 us | transistors |
| Agreement (row model_agreement, 15% at most) | 4.0% | 3.3% | 4.1% | model against transistors |
| Energy per wake | 0.236 nJ | 0.244 nJ | 0.264 nJ | model |
| Mean output in hold, 1 uA load | -0.994 V | -0.990 V | -0.998 V | model |
| Output in hold, 1 uA load | -1.007 to -0.981 V | -0.999 to -0.981 V | -1.012 to -0.983 V | model |
| Comparator decisions a CLK cycle in hold | 0.25 | 0.25 | 0.25 | model |
| Supply current holding the wells, 1 uA load | 2.74 uA (4.53 deciding every cycle) | 2.76 uA (4.58) | 3.46 uA (6.41) | model |
| Supply current holding the wells, bank's well current (`idd_hold_bank_ua`) | 1.54 uA (3.33) | 1.32 uA (3.15) | 2.20 uA (5.14) | model |
| Supply current parked | 0.38 nA | 5.31 nA | 49.0 nA | model |
| Comparator charge per decision | 0.300 pC | 0.300 pC | 0.444 pC | comparator deck, extracted |
| Clock generator charge per strobe | 24.6 fC | 19.3 fC | 27.1 fC | pump deck |
| Clock generator current in hold between strobes | 423 nA | 320 nA | 479 nA | pump deck |
| Bank saving, 8,000 flops, 0 V against -1.000 V | 2.1 nA | -5 pA | 1.04 uA | bank deck, extracted cell |
| Bank well current at -1.000 V | 0.11 nA | 0.04 nA | 188 nA | bank deck, extracted cell |
| Break-even sleep time | none | none | none | model |

The figures in brackets are those of the model before hold. There is still no break-even. At
fast the bank saves 1.04 uA against 2.15 uA more than the generator draws parked, with the
bank's own well current as the load. The comparator's decisions once in four cycles take
1.11 uA of that and the clock generator between strobes 0.48 uA, three times the 0.15 uA that
the architecture's hold budget gives the prescaler, the clock generator between strobes, the
pump's leakage and the buffers together. The sequencer's own current in settled hold, 62.5 nA
at typical from the flow's power report, is not in these figures.

The model wakes 3 to 4% sooner than the transistors. It leaves out the capacitance that VNEG
carries beyond its well capacitance (the well diode, the divider's compensation capacitors in
series and the pump's own output), the current of the pump's deep n-well diodes into VNEG, and
the delays of the sequencer's bridges and buffers.

### Load range

With `+well_capacitance_pf`, the model raises READY down to 30 pF at fast and misses it at
25 pF; at tt and slow it raises READY down to 20 pF. The lowest output in hold falls as the
well shrinks, since each burst moves a smaller well further: at fast -1.040 V at 50 pF and
-1.012 V at 100 pF. The wake-up at slow is 6.98 us at 110 pF and 7.58 us at 120 pF. The
sequencer's stated range is 50 to 110 pF (see tb/README.md).

## Records outside CI

| Record | Result | From |
|---|---|---|
| `make model-cycles`, 1,000 cycles at tt | wake-up 3.98 us in every cycle, 0.235 nJ a wake, READY raised in every cycle, no break-even | model |
| `make model-offset-spread`, 500 offsets at tt, seed 1 | mean output -0.995 V, sigma 7.4 mV, means -1.018 to -0.975 V, output -1.029 to -0.964 V, no sample outside 60 mV of -1.000 V | model |

Every cycle of the 1,000 starts from the same parked state at the same clock phase, so the
wake-ups are equal. The record shows that the sequencer parks and wakes the same way a
thousand times, not a spread of wake-up times.

Both records were run before the hold mode and have not been run again.

## Tests

`tests/test_model.py` runs the model on the parameter files in `tests/cases/`.

| Case | What it pins |
|---|---|
| model_flat_pump, model_flat_pump_half | wake-up time and wake energy from the charge per transfer |
| model_offset_null | divider null -0.98 V, +10 mV of offset, a sloped pump table, handovers of 8 and 14 ns: mean output within 10 mV of the threshold less half a burst plus half the droop between strobes (-0.9696 V worked out, -0.9698 V in the model) |
| model_hold | comparator duty 0.25 once READY is up, and 3.05 uA in hold from 1.2 pC a decision and 50 nA of prescaler current (12.05 uA if it decided every cycle) |
| model_missing_parameter, model_garbled_line | the model stops on a bad parameter file |
