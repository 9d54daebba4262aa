# Lakeside-Twinport

Lakeside-Twinport is a 64-word by 4-bit two-port (2RW) SRAM hard macro on IHP
SG13G2, made for the line buffer of an image-sensor readout chip: one port
writes the incoming pixel row while the other reads the previous one, at
100 MHz on each port, from 1.08 to 1.32 V and from -40 to 85 C. The array
holds 16 x 16 symmetric 10T cells. Each pull-down of the cell is split into
two sg13_lv_nmos halves, one beside each port's pass gate, so BL-A, BLB-A,
BL-B and BLB-B have equal read paths. Each port has its own clock, registers,
NAND row decoder, precharge, 4:1 column mux, write drivers and StrongARM sense
amplifiers. Sense enable comes from a current-starved delay line with a 3-bit
trim code on pins, biased from a 10 uA reference current. A sleep mode keeps
the data while the periphery is switched off.

The macro is hand-written SPICE at transistor level (one block a file in
`spice/`), with the port logic in SystemVerilog (`rtl/`), synthesised to the
kit's standard cells by Yosys and simulated as their transistors.

```
  ADDRA CEA WEA DA RST_N                                    ADDRB CEB WEB DB RST_N
        |                                                        |
  port logic A --row--> row decoder A ==WL_A==+      +==WL_B== row decoder B <--row-- port logic B
        |                 | dummy row         |      |         dummy row |                  |
  CLKA -> timer A <-------+           16 x 16 array of 10T cells       +-------> timer B <- CLKB
        |   ^  SAE                    BL_A/BLB_A          BL_B/BLB_B                 SAE ^  |
        |   delay line A              precharge A         precharge B       delay line B  |
        |        ^                    column mux A        column mux B           ^        |
        |        +-- TRIM[2:0], bias mirror <- IREF    |            |            -+        |
        |                             write drivers A     write drivers B                 |
        |                             sense amps A -> QA  sense amps B -> QB              |
  SLEEP -> sleep block: VDDP header, VSSA footer and clamp, wordline clamps, reset hold
```

## Results

Every figure below is from a transistor-level simulation of the schematic,
with estimated wire loads. The array is not drawn yet, so no figure is from
an extracted array, and the rows that the specification takes on the
extracted array stay open. The model and the port logic's bench and flow are
not built yet. Every figure is from the CI run of `make check` on a clean
clone of commit f1b6c2c (2026-12-22), which ended SIGNOFF OPEN with only the
items of `signoff/pending` failing. It took 30.0 minutes on 8 cores.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| function_typical | 0 wrong bits | 0 of 60 | tt | schematic |
| function_corners | 0 wrong bits | 0 of 60 at every corner | all five | schematic |
| read_access, after trim | 5 ns or less | 1.93 ns (ss), 0.86 ns (ff) | all five | schematic |
| split_balance | 0.95 or more | 0.747, missed | tt | schematic |
| split_over_offset_sigma | 6 or more | -0.61, missed | all five, 40 samples | schematic |
| read_snm_4sigma, both wordlines high | 30 mV or more | 83.4 mV (ff) | all five, 100 samples | schematic |
| write_margin_4sigma, other wordline high | 100 mV or more | 201.7 mV (sf) | all five, 100 samples | schematic |
| standby_leakage | 3 nA per bit or less | 1.84 nA per bit | ff, 85 C, 1.32 V | schematic |
| power, both ports at 100 MHz | 0.6 mW or less | 0.367 mW | tt | schematic |
| low_supply_pattern (stretch) | 0 wrong bits at 0.95 V | not measured: no bitline split the right way at SAE | tt | schematic |
| model_agreement, logic and flow rows | | not built | | |

The sense timing trims: the trim bench finds wrong bits at code 0 on the
worst row and column at tt, ss, sf and fs and keeps code 2 at tt (3 at ss),
but code 0 already passes at ff, where code 1 is kept. Each code from 1 to 7
adds 31 to 36 ps at every corner; the step from code 0 to code 1 is short
(pending). Because a die with no amplifier offset passes as soon as the
split is near zero, the kept split is one step's worth, and
split_over_offset_sigma is missed until the amplifier offset (sigma 13.6 to
22.6 mV, against the 8 mV planned) comes down; split_balance is missed
because port A splits less than port B in one read, for a reason not yet
found. The design notes give the split against code and the trim results
at each corner.

The project adds rows of its own:

| Row | Limit | Figure | Corners |
|---|---|---|---|
| function_bits_checked | 48 or more | 60 | tt |
| iref_ramp, reads while IREF ramps from 0 to 10 uA | 0 wrong bits | 0 of 80 | tt |
| iref_sae_once, SAE once a read and never on a write | 0 cycles | 0 | tt |
| wordline_precharge_gap, wordline shut to precharge on | 0 ps or more | 80.6 ps (ff) | all five |
| sense_code0_early, split when code 0 fires, 1.08 V | 10 mV or less | 0.6 mV (ff) | all five |
| sense_step_most, longest step between codes, 1.08 V | 40 ps or less | 36.0 ps | all five |
| sense_step_least, shortest step between codes, 1.08 V | 20 ps or more | 0.3 ps (ss), missed | all five |
| power_reads, reads during the power run | 0 wrong bits | 0 of 40 | tt |
| standby_settled, drift of the standby current | 5% or less | 0.29% | ff |
| wake_wordline, highest wordline during wake | 100 mV or less | 11.7 mV (ff) | all five |
| wake_retention, cells off their rail after wake | 0 | 0 | all five |
| wordline_order_lead, WLEN after the new row | 0 ps or more | 182 ps (ff) | all five |
| wordline_order_glitch, old wordline during the next access | 100 mV or less | 0.5 mV | all five |

The open items are in `signoff/pending`, and every CI run prints them.

CPU time of one run of each bench, from `signoff sim` runs of 2026-12-22 at tt unless stated. The whole CI run took 30.0 minutes on 8 cores:

| Bench | CPU minutes |
|---|---|
| function | 12.1 (13.1 at ss) |
| trim, search and read | 14.4 (20.0 at ss), from the CI run above |
| sense_codes | 2.6 to 3.8, hand runs of the same slice |
| iref_ramp | 8.6 |
| power | 5.1 |
| leakage | 1.3 to 1.6 |
| wordline_order | 0.7 to 0.8 |
| sa_offset, snm, write_margin | 0.05, 0.01 and 0.02 a sample |

## Running it

The whole macro at the typical corner, printing every word written and read
on both ports:

    make demo

The tests that CI runs (dependencies, build, unit tests, then the whole
sign-off of every configuration in `signoff/`):

    make check

Both install the Python packages they need (`requirements.txt`) and need
ngspice, Yosys, KLayout, Magic, netgen, `signoff` and the IHP SG13G2 kit
under `$PDK_ROOT`.

The drawn array is built by `make layout` (build/layout/twinport_array.gds),
and `make pictures` renders the two layout plots in `doc/` from it. The
crossings of the ranges run outside CI, with a summary in
build/crossings/runs/summary.md (about 75 minutes on two cores):

    make crossings

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does
not contain. `signoff run signoff/twinport.toml` simulates every bench at the
corners of `signoff/twinport.limits.toml` and holds each figure to its limit,
with the drawn array's extraction in place of its schematic.
`signoff run signoff/twinport_array.toml` checks the array's layout (DRC with
the kit's deck, LVS, extraction) and its own rows.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, with
its reason.


## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `twinport.spice` and `twinport_array.spice` are generated by `scripts/make_netlists.py` |
| `rtl/` | port logic |
| `benches/` | ngspice decks and their post scripts; the whole-macro decks are generated by `scripts/make_benches.py` |
| `twinport/` | measurement code: patterns, read-back, SNM, trim search |
| `layout/` | the bitcell array drawn from the kit's PCells, and the script that renders its plots |
| `tests/` | unit tests of the measurement code, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | design review, design notes and layout plots |
