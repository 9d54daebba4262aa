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
array; the other blocks are schematics with estimated wire loads. Every
figure is from the CI run of `.ci/run` on a clean clone of commit 3b722b3
with an empty HOME (2026-12-24), unless stated. That run passed: SIGNOFF
OPEN for `signoff/twinport.toml`, with the one missed goal on
`signoff/pending`, and SIGNOFF PASS for `signoff/twinport_array.toml`. It
took 59.5 minutes of wall time on 8 cores, against the 35 minutes aimed at:
55.1 minutes of benches, 2.2 for the three planted faults of the macro,
about 2.3 for the array and the rest for the build and the unit tests. Two
runs of another branch shared the machine for most of it. The bench runs add
up to about 410 minutes of wall time, so the CI cannot end within 35 minutes
on 8 cores as it stands; see the design notes, section Time of the CI run.
A second clean-clone run, of commit 0348eda (the same benches, docs changed),
passed on a quiet machine in 54.7 minutes.
The datasheet (`doc/datasheet.rst`) gives the macro's use and its full table
of rows.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| function_typical, function_corners | 0 wrong bits | 0 of 60 at every corner | all five | extracted array |
| read_access, after trim | 5 ns or less | 2.334 ns (ss), 1.160 ns (ff) | all five | extracted array |
| split_balance | 0.95 or more | 0.962 | tt | extracted array |
| split_over_offset_sigma | 6 or more | 5.28 (fs) and 5.92 (sf), missed; 6.26 (ss), 9.15 (tt), 8.60 (ff) | all five, 40 samples | extracted array |
| read_snm_4sigma, both wordlines high | 30 mV or more | 83.4 mV | all five, 100 samples | schematic |
| write_margin_4sigma, other wordline high | 100 mV or more | 201.7 mV | all five, 100 samples | schematic |
| standby_leakage | 3 nA per bit or less | 2.60 nA | ff, 85 C, 1.32 V | extracted array |
| power, both ports at 100 MHz | 0.6 mW or less | 0.544 mW | tt | extracted array |
| low_supply_pattern (stretch) | 0 wrong bits at 0.95 V | 0, met | tt | extracted array |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Verilator and Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns or more | 0, 0.152 ns, 0.043 ns | slow and fast, 5% derate | stock OpenROAD flow |
| model_agreement, codes 1 to 7 | 15% or less | 10.9% (fs); 7.4% (tt), 9.2% (ss), 7.8% (ff), 5.4% (sf) | all five | model against the read path slice, one bit's columns extracted |

A die with no amplifier offset reads right at code 0 at every corner, so
the trim keeps code 1, and the split at code 1 must carry six offset
sigmas. A delay-line stage biased one PMOS threshold below the supply puts
code 0 at 7 to 9 mV of split at every corner, and a bias filter for each
port keeps one port's ramp from firing the other's SAE early. The goal
split_over_offset_sigma is met at ss, tt and ff and missed at sf and fs,
where the trim steps are about 30 ps against 40 at ss; three attempts and
the analysis are in the design notes, section Split over offset sigma. On
ten fixed-seed mismatch dies at ss and fs every die passed at code 0 and
read right at code 1, with 13.2 to 26.7 mV of split there (design notes,
section Trim on mismatch dies). The model bench runs in CI at every corner
against the read path slice, port B's row open beside every read: with the
bitline and the dataline behind the mux as two nodes it agrees within 10.9%
at codes 1 to 7 (design notes, section Model against the read path slice).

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
| iref_ramp, reads while IREF ramps from 0 to 10 uA | 0 wrong bits | 0 | tt |
| iref_sae_once, SAE once a read and never on a write | 0 cycles | 0 | tt |
| coupling_errors, port B writing beside port A's read | 0 wrong bits | 0 | all five |
| wordline_precharge_gap, wordline shut to precharge on | 0 ps or more | 66.8 ps (ff) | all five |
| sense_code0_early, split when code 0 fires, 1.08 V | 10 mV or less | 8.9 mV (sf) | all five |
| sense_step_least, shortest step between codes, 1.08 V | 20 ps or more | 22.6 ps (ff) | all five |
| sense_step_most, longest step between codes, 1.08 V | 40 ps or less | 38.7 ps (ss) | all five |
| power_reads, reads during the power run | 0 wrong bits | 0 | tt |
| standby_settled, drift of the standby current | 5% or less | 3.16% | ff |
| wake_wordline, highest wordline during wake | 100 mV or less | 22.0 mV (ff) | all five |
| wake_retention, cells off their rail after wake | 0 | 0 | all five |
| cell_read_balance, read currents of the schematic cell on its four bitlines | 0.95 or more | 1.000 | all five |
| wordline_order_lead, WLEN after the new row | 0 ps or more | 451 ps (ff) | all five |
| wordline_order_glitch, old wordline during the next access | 100 mV or less | 0.53 mV (ff) | all five |
| flow_row_order, go against the last access output, clock tree included | 0 ps or more of slack on 60 ps | 43.1 ps | slow and fast |

The open items are in `signoff/pending`, and every CI run prints them.

Wall time of one run of each bench in the CI run of commit 3b722b3, with up
to eight runs sharing the machine (each bench's budget in
`signoff/twinport.toml` is at least twice its longest time here):

| Bench | Minutes a run |
|---|---|
| trim, search and read | 21.6 to 27.7 |
| function | 15.9 to 19.7 |
| coupling | 11.1 to 12.1 |
| model (7 runs: each corner, and tt and ff at 1.08 V) | 7.3 to 9.0 |
| iref_ramp, power | 7.9 and 7.0 |
| leakage | 1.9 to 2.5 |
| flow, wordline_order | 1.2, and 0.8 |
| logic, cell_read | under 0.1 |

## Running it

The whole macro at the typical corner, printing every word written and read
on both ports:

    make demo

The tests that CI runs (dependencies, build, unit tests, then the whole
sign-off of every configuration in `signoff/`):

    make check

Both install the Python packages they need (`requirements.txt`) and need
ngspice, Yosys, KLayout, Magic, netgen, Verilator, Icarus Verilog, OpenROAD,
`signoff`, the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts
under `$FLOW_HOME`.

The port logic's testbench and reset test, and its run through the stock
OpenROAD flow:

    make logic-test
    make flow

After a sign-off run (`make check`), the production trim on 1000 model dies
at every corner, from that run's model bench and sa_offset samples, and the
datasheet's plots:

    make production-trim
    make datasheet-plots datasheet-trim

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

Four planted faults, each a patch in `tests/faults/` that the sign-off applies
to a copy of the project and whose first lines say that it is a deliberate
test bug, must each fail the row named beside it:

| Fault | Slip | Row that must fail |
|---|---|---|
| `footer_from_awake.patch` | the array footer driven from awake instead of sleep | standby_leakage (leakage bench, ff) |
| `narrow_pulldowns_q.patch` | both pull-down halves of the cell's q node drawn at the pass gates' width, lowering the model's read current on one side | cell_read_balance (cell_read bench) |
| `clr_clears_access.patch` | the access registers take the access-ending clear with reset, so they lose the access while it still needs them | logic_bench |
| `inner_shield_dropped.patch` | the layout script leaves out the vss shield beside the inner bitlines (bl_b and blb_a) | bitline_cap_balance (`signoff/twinport_array.toml`) |


## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `twinport.spice` and `twinport_array.spice` are generated by `scripts/make_netlists.py` |
| `rtl/` | port logic |
| `flow/` | the port logic's configuration, constraints and timing report for the stock OpenROAD flow, run by `scripts/flow.py` |
| `benches/` | ngspice decks and their post scripts; the whole-macro decks are generated by `scripts/make_benches.py` |
| `twinport/` | measurement code (patterns, read-back, SNM, trim search, flow reports), the read model and the production trim on model dies |
| `layout/` | the bitcell array drawn from the kit's PCells, and the script that renders its plots |
| `tests/` | unit tests, the port logic's testbench and reset test in `tests/logic/`, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the open items; the model bench's configuration outside CI in `signoff/model/` |
| `doc/` | datasheet (its row table and plots are generated by `scripts/datasheet_rows.py` and `scripts/datasheet_plots.py`), design review, design notes and layout plots |
