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

The array is drawn (`layout/twinport_array.py`) and every bench of
`signoff/twinport.toml` simulates its extraction in place of the schematic
array; the other blocks are schematics with estimated wire loads. The model
and the port logic's bench and flow are not built yet. Every figure is from
the CI run of `make check` on a clean clone of commit f81a168 (2026-12-23),
unless stated. It took 51.3 minutes on 8 cores, over the 45 minutes aimed
at, and ended SIGNOFF PASS for `signoff/twinport_array.toml` and SIGNOFF
FAIL for `signoff/twinport.toml`: every failing item was on
`signoff/pending` except the leakage bench at ff, which stopped on a
too-small time step at the reference pin during the wake, so its four rows
at ff had no value and the footer fault could not be judged. Commit 336b1c1
runs that bench at a 1 ns maximum step, which a `signoff sim` run at ff
passed; the whole CI has not been run again on it.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| function_typical | 0 wrong bits | 0 of 60 | tt | extracted array |
| function_corners | 0 wrong bits | 0 of 60 at every corner | all five | extracted array |
| read_access, after trim | 5 ns or less | 2.09 ns (ss), 0.91 ns (ff) | all five | extracted array |
| split_balance | 0.95 or more | 0.603, missed | tt | extracted array |
| split_over_offset_sigma | 6 or more | -0.09, missed | all five, 40 samples | extracted array |
| read_snm_4sigma, both wordlines high | 30 mV or more | 83.4 mV | all five, 100 samples | schematic |
| write_margin_4sigma, other wordline high | 100 mV or more | 201.7 mV | all five, 100 samples | schematic |
| standby_leakage | 3 nA per bit or less | not measured at ff: the leakage run stopped on a too-small time step in the wake; 2.20 nA per bit in a `signoff sim` run at a 1 ns step, 2026-12-23 | ff, 85 C, 1.32 V | extracted array |
| power, both ports at 100 MHz | 0.6 mW or less | 0.444 mW | tt | extracted array |
| low_supply_pattern (stretch) | 0 wrong bits at 0.95 V | 0, met | tt | extracted array |
| model_agreement, logic and flow rows | | not built | | |

The trim no longer trims a die without amplifier offset: at every corner
the trim bench's search reads right at code 0 and keeps code 1, because the
larger amplifier resolves the split that forms while it decides. At ss, sf
and fs SAE at code 1 comes before the bitlines have split (-0.49 to
-0.24 mV at SAE), and the reads are still right. The amplifier's offset
sigma is now 6.1 to 11.1 mV (from 13.6 to 22.6 mV), but the goal
split_over_offset_sigma stays below 0. split_balance is missed because the
judged reads of the two ports come after different cycles, which moves the
wordline against SAE, and not because of the array, whose four read paths
match within 0.7%. The design notes give the causes and the attempts.

The drawn array (`signoff/twinport_array.toml`, extracted):

| Row | Limit | Figure | Corners |
|---|---|---|---|
| bitline_cap, highest of the four bitlines of the far cell | 30 fF or less | 20.4 fF | tt, ss, ff |
| bitline_cap_balance | 0.95 or more | 0.980 | tt, ss, ff |
| read_current_balance, both wordlines high | 0.95 or more | 0.993 | tt, ss, ff |
| DRC (kit deck), LVS, extraction | clean, matched | clean, matched, 3,809 um2 | |

The project adds rows of its own:

| Row | Limit | Figure | Corners |
|---|---|---|---|
| function_bits_checked | 48 or more | 60 | tt |
| iref_ramp, reads while IREF ramps from 0 to 10 uA | 0 wrong bits | 0 of 80 | tt |
| iref_sae_once, SAE once a read and never on a write | 0 cycles | 0 | tt |
| coupling_errors, port B writing beside port A's read | 0 wrong bits | 0 at tt and ff, 26 at ss, missed | all five |
| wordline_precharge_gap, wordline shut to precharge on | 0 ps or more | 40.9 ps (ff) | all five |
| sense_code0_early, split when code 0 fires, 1.08 V | 10 mV or less | 0 mV (-0.2 to 0.0) | all five |
| sense_step_most, longest step between codes, 1.08 V | 40 ps or less | 36.0 ps | all five |
| sense_step_least, shortest step between codes, 1.08 V | 20 ps or more | -0.2 ps (ss), missed | all five |
| power_reads, reads during the power run | 0 wrong bits | 0 of 40 | tt |
| standby_settled, drift of the standby current | 5% or less | not measured in the CI run (see standby_leakage); 3.3% in the same `signoff sim` run | ff |
| wake_wordline, highest wordline during wake | 100 mV or less | not measured at ff in the CI run; 13.0 mV at ff in the same `signoff sim` run | all five |
| wake_retention, cells off their rail after wake | 0 | 0 at tt, ss, sf and fs; at ff as for wake_wordline, 0 | all five |
| wordline_order_lead, WLEN after the new row | 0 ps or more | 199 ps (ff) | all five |
| wordline_order_glitch, old wordline during the next access | 100 mV or less | 0.39 mV | all five |

The open items are in `signoff/pending`, and every CI run prints them.

CPU time of one run of each bench in the CI run of commit f81a168, with eight
runs sharing the machine. The whole CI run took 51.3 minutes on 8 cores:

| Bench | CPU minutes |
|---|---|
| trim, search, read and coupling | 4.2 to 6.5, 7.2 to 9.0 and 16.3 to 18.3 |
| function | 12.8 (13.0 at ss), `signoff sim` runs of 2026-12-23 |
| sense_codes | 2.6 to 3.8, hand runs of the same slice |
| iref_ramp | 8.1, `signoff sim` run of 2026-12-23 |
| power | 4.9, `signoff sim` run of 2026-12-23 |
| leakage | 3.4 to 3.6, `signoff sim` runs of 2026-12-23 |
| wordline_order | 0.7 to 0.8 |
| array_paths | about 1 a corner |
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
| `flow/` | the port logic's configuration, constraints and timing report for the stock OpenROAD flow, run by `scripts/flow.py` |
| `benches/` | ngspice decks and their post scripts; the whole-macro decks are generated by `scripts/make_benches.py` |
| `twinport/` | measurement code: patterns, read-back, SNM, trim search, flow reports |
| `layout/` | the bitcell array drawn from the kit's PCells, and the script that renders its plots |
| `tests/` | unit tests of the measurement code, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | design review, design notes and layout plots |
