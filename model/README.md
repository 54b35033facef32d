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
- Clock gate: a latch that is transparent while CLK is low and closes at the rising edge,
  enabled by pump_en and go, so a whole cycle runs or is skipped.
- Load: 100 pF and ILOAD into VNEG. The clamp is a resistance to ground while clamp_on is high.
- Supply: IDD is the sum of each block's quiescent current in its present mode plus the
  measured supply charge of each transfer and of each enabled clock cycle, averaged over the
  1 ns model step.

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
| clkgen_ungated_ua, clkgen_cycle_pc, clkgen_powerdown_na | pump | clock generator with go low, its extra charge per enabled cycle, and powered down |
| pump_idle_na, pump_powerdown_na | pump | pump supply current while skipping at -1.0 V and powered down |
| comparator_offset_mv | comparator | input offset, bisected to 0.05 mV |
| comparator_delay_ns | comparator | slower of the rising and falling decisions at 1 mV overdrive |
| comparator_ua, comparator_powerdown_na | comparator | supply current while deciding at 10 MHz and with its clock stopped |
| divider_null_v, divider_current_ua | divider | VNEG at which the midpoint crosses 0 V with VREF = 1.0 V, and the reference current there |
| divider_na, divider_powerdown_na | divider | supply current enabled and powered down |
| clamp_resistance_kohm | clamp | on-resistance at -0.5 V |
| clamp_released_na, clamp_powerdown_na | clamp | supply current with the clamp off and on |
| bank_flops, bank_leakage_0v_na, bank_leakage_1v_na | bank | the flip-flop bank and its supply leakage with the p-wells at 0 and -1.0 V |
| vdd_v | corner | supply voltage |

The bench also prints figures derived from these: the pump's output resistance near -1 V,
from the slope of the charge between -0.75 and -1.0 V at 2e7 transfers a second, and its
parasitic fraction, the share of the supply charge per transfer at -1.0 V that does not
reach the output.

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

The sleep-wake run (`model/nbias_model_run.sv`) takes `+cycles=N` (100 by default) and
`+iload=A` (1e-6 by default). Each cycle holds EN high for 25 us and low for 10 us. The
wake-up is measured as in the wakeup bench, from EN rising until the output stays within
60 mV of -1.000 V. The wake energy is the supply energy from EN rising to that point. The
break-even sleep time divides the energy of a cycle above the steady draws by the bank's
saving less the generator's extra draw while it holds the wells. The bench runs the model a
second time with the bank's own well current as the load (`idd_hold_bank_ua`), since the
benches' 1 uA is far more than the bank's wells leak.

## Results

From the model bench at each corner, with the pump core and the comparator extracted and the
other blocks from their schematics.

| Figure | tt | slow | fast | From |
|---|---|---|---|---|
| Wake-up | 3.98 us | 6.43 us | 2.98 us | model |
| Wake-up | 4.14 us | 6.65 us | 3.10 us | transistors |
| Agreement (row model_agreement, 15% at most) | 3.9% | 3.2% | 3.9% | model against transistors |
| Energy per wake | 0.235 nJ | 0.242 nJ | 0.264 nJ | model |
| Mean output in regulation, 1 uA load | -0.995 V | -0.992 V | -0.998 V | model |
| Supply current holding the wells, 1 uA load | 4.53 uA | 4.58 uA | 6.41 uA | model |
| Supply current holding the wells, bank's well current | 3.33 uA | 3.15 uA | 5.14 uA | model |
| Supply current parked | 0.60 nA | 2.65 nA | 46.7 nA | model |
| Bank saving, 8,000 flops, 0 V against -1.000 V | 2.1 nA | -5 pA | 1.04 uA | bank deck, extracted cell |
| Bank well current at -1.000 V | 0.11 nA | 0.04 nA | 188 nA | bank deck, extracted cell |
| Break-even sleep time | none | none | none | model |

There is no break-even at any corner. The bank saves far less than the generator draws while
it holds the wells. At fast, the hot corner where the leakage is largest, the saving is
1.04 uA against 5.10 uA more than the generator draws parked, with the bank's own well current
as the load. At slow the bias even adds 5 pA of leakage.

The model wakes 3 to 4% sooner than the transistors at every corner. It leaves out the
capacitance that VNEG carries beyond the 100 pF (the well diode, the divider's compensation
capacitors in series and the pump's own output), the current of the pump's deep n-well diodes
into VNEG, and the delays of the sequencer's bridges and buffers.

## Records outside CI

| Record | Result | From |
|---|---|---|
| `make model-cycles`, 1,000 cycles at tt | wake-up 3.98 us in every cycle, 0.235 nJ a wake, READY raised in every cycle, no break-even | model |
| `make model-offset-spread`, 500 offsets at tt, seed 1 | mean output -0.995 V, sigma 7.4 mV, means -1.018 to -0.975 V, output -1.029 to -0.964 V, no sample outside 60 mV of -1.000 V | model |

Every cycle of the 1,000 starts from the same parked state at the same clock phase, so the
wake-ups are equal. The record shows that the sequencer parks and wakes the same way a
thousand times, not a spread of wake-up times.
