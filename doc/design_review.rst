Design review
=============

The plan was reviewed before design work started, and again from the
specification and the plan alone (cases C1 to C3). The first cut was then
read as a netlist and its typical run repeated (F1 to F7), and the planned
change of the sense timing was read once more (G1 to G3). The trim, the
balance of the bitlines and the model were read after the array was drawn
(H1 to H7). The table gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A finding whose part is not built yet is covered by a row
of the pending list, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pull-down halves of the cell share gate, drain and source, so with
       both wordlines of a row high the cell ratio halves and read SNM
       collapses at fs.
     - breaks read SNM
     - Each pull-down half is twice its pass gate. Every timing read runs with
       the other port active on the same row.
     - snm bench (read_snm rows), trim bench reads
   * - R2
     - The model cannot agree with transistors at codes 0 and 7, where the
       split saturates or is near zero.
     - breaks model agreement
     - The model integrates the read current against bitline voltage, and
       is compared at codes 1 to 7 of the read path slice, where the split
       at code 1 is tens of mV at every corner.
     - model bench in the sign-off (model_agreement)
   * - R3
     - A weak or late IREF fires SAE after the wordline closed, and standby
       draws IREF.
     - breaks standby and function
     - The falling clock fires SAE at the latest, and precharge waits for
       SAE. Standby removes IREF, and standby current includes I(IREF).
     - iref_ramp bench (iref_ramp row), leakage bench
   * - R4
     - The delay line and the decoder track supply and temperature
       differently, so a trim taken at 1.08 V or 25 C loses its guard step
       elsewhere.
     - costs margin
     - The delay line starts at the far end of a dummy wordline driven by a
       copy of the decoder's last stage.
     - low_supply_pattern row of the trim bench; ``make crossings`` trims at
       25 C and reads at -40 and 85 C with that code (design notes,
       Crossings)
   * - R5
     - A trim clamped at code 7 keeps no guard step, and a die that never
       passes has no defined outcome.
     - costs margin
     - A first pass at code 7, or none, fails trim, and the trim bench then
       exits non-zero with no timing figures.
     - tests/test_trim.py, tests/test_production.py (the reject bin of the
       production trim on model dies)
   * - R6
     - The sense amplifier sees the dataline behind the mux, 25 to 90 mV
       behind the bitline.
     - costs margin
     - The split is taken at the StrongARM input gates, and sa_offset drives
       the amplifier through its mux.
     - trim bench (split_mv), sa_offset bench
   * - R7
     - The bitline-to-SAE budget and the trim step disagree by a factor of
       five.
     - costs margin
     - Bitline to SAE is budgeted at 0.2 ns and the trim step at 20 to 40 ps.
     - model bench (sense_step_least, sense_step_most, and the delay per
       code) at every corner
   * - R8
     - Standby cannot meet 3 nA per bit with the periphery powered.
     - breaks standby
     - SLEEP gates VDDP with a stacked header, raises VSSA to about 0.25 V and
       clamps the wordlines.
     - leakage bench; sleep and wake in the function bench
   * - R9
     - A 2/0.13 um input pair gives 12.5 mV of offset sigma.
     - costs margin
     - Input pair of 2.4/0.25 um, 0.6 um2.
     - sa_offset_sigma rows, split_over_offset_sigma goal
   * - R10
     - The planned rows cost more CPU time than CI has.
     - costs margin
     - The trim steps its code inside one transient, and the cell and
       amplifier decks stay at seconds.
     - CI wall time in the README
   * - R11
     - The power split left out blocks.
     - minor
     - The split lists every block.
     - power bench
   * - R12
     - The leakage split did not add up.
     - minor
     - Re-split after R8.
     - leakage bench
   * - C1
     - WLEN could rise before the new row reached the NAND3 gates, so a
       write after an access to row 15 would open row 15 for a moment.
     - breaks function
     - None needed. WLEN and WREN start from the port logic's go register,
       which has the clock-to-output of the row registers, and pass a copy
       of the predecoder. The wordline_order bench changes all four row
       bits on reads and writes. WLEN follows the last predecoded input by
       62.5 ps at ff and 148 ps at ss, and the old row stays under 1 mV. The
       synthesised logic has no clock tree, so 60 ps is the skew budget that
       the placed port logic must keep.
     - wordline_order bench (wordline_order_lead, wordline_order_glitch) at
       every corner; function pattern (row 15 to 0 write, read-back); flow
       bench, which holds go within 60 ps of the last access output, clock
       tree included (flow_row_order)
   * - C2
     - A write on one port and a read on the other in the same column and
       another row couple rail-to-rail swing into the read bitlines, and no
       bench tried it at the trimmed code.
     - costs margin
     - Every bitline of the drawn cell has a ground or supply line on each
       side, and the extraction leaves 0.024 fF between a port A bitline and
       its port B neighbour. The function and trim patterns write opposite
       data in the read column of another row on the other port, and the
       trim bench's coupling transient moves port B's bitline fall across
       port A's sensing window in five steps at the kept code.
     - trim bench, coupling transient (coupling_errors) at every corner on
       the extracted array; function bench
   * - C3
     - At wake a wordline could rise onto discharged bitlines while VDDP
       ramps, and a timer without reset could start with WLEN high.
     - breaks retention
     - None needed. The timers hold no state of their own, and the go
       register is held in reset until the first wake ramp, so WLEN and WREN
       stay low. Precharge is on whenever go is low, from VDD, so the bitlines
       never leave VDD in standby. The wordline clamps are released last.
     - leakage bench: highest wordline during wake (wake_wordline) and every
       cell read at the end of t_wake (wake_retention), at every corner;
       function bench sleep and wake with read-back
   * - F1
     - The function bench compared with ``<`` and ``>`` in the ngspice
       control language, where they are redirections, so 4 wrong bits
       printed 14.4.
     - breaks function rows
     - Wrong bits are counted by a post script as an integer, each bit judged
       within 20% of its rail.
     - tests/test_readback.py (known answers); function bench
   * - F2
     - The function pattern judged a read of the word that the other port
       wrote in the same cycle.
     - breaks function_typical
     - The pattern finds collisions and leaves them unjudged, reads the row
       back afterwards, and keeps the legal read beside the other port's
       write to another word.
     - tests/test_readback.py; function bench
   * - F3
     - The trim bench capped the time step at 5 ps, hours a corner.
     - breaks trim rows in CI
     - A larger maximum step, and a search that stops at the first passing
       code.
     - trim bench CPU time in the README
   * - F4
     - Three fixed gates between the delay line and SAE take more than the
       whole trim range, so every die keeps code 1.
     - loses the technique
     - SAE is one inverter after a starved ramp that starts beside WLEN on
       reads only; switched MIM units set the slope, so code 0 fires before
       the bitlines split and each code adds 20 to 40 ps at every corner.
     - model bench (sense_code0_early, sense_step_least,
       sense_step_most); trim bench, where code 0 still passes at ss
   * - F5
     - The wordline stays open 0.9 to 1.3 ns after SAE and precharge starts
       before it falls.
     - costs margin and power
     - WLEN is go and not done, so the sense latch closes the wordline;
       precharge waits for go and the dummy wordline to be low.
     - function bench, row wordline_precharge_gap at every corner
   * - F6
     - The whole-macro operating point cost a third of the run.
     - costs CI time
     - The benches start with ``uic`` from preloaded cells and periphery.
     - bench CPU times in the README
   * - F7
     - Generated netlists named make targets that did not exist.
     - minor
     - ``make netlists`` and ``make benches`` renew the committed copies,
       and ``make generated`` writes fresh ones that the sign-off compares.
     - signoff rebuilt check
   * - G1
     - One stage after the delay line still leaves a fixed floor of 320 to
       400 ps at ss, so code 0 would not fail.
     - loses the technique
     - The ramp starts from a copy of the predecoder stage and the read
       qualifier ahead of the starved stage; the falling clock pulls the ramp
       through its own unstarved pair; one inverter drives SAE.
     - trim bench at tt and ss (code 0 fails); sense_code0_early
   * - G2
     - A ``uic`` start replays the wake, so early edges are dropped.
     - breaks function rows
     - Power-up is treated as a wake: the first edge comes t_wake after it,
       and a run fails if reset or the clamps are active at its first edge.
     - readback check in the function, power and iref_ramp benches; trim
       bench
   * - G3
     - With a weak IREF, SAE can fire a second time after precharge.
     - breaks function
     - SAE is the output of a latch on the ramp, set once a read by the
       trimmed delay or the falling clock and cleared only by the arm pulse
       after the next rising edge or by reset; the wordline close and the
       access clear come from it.
     - iref_ramp bench, row iref_sae_once
   * - H1
     - A die with no offset passes the trim at code 0 and keeps code 1 at
       every corner, where the split at SAE was 0.75 to 5.95 mV at the 1.08 V
       corners against offset sigmas of 5.5 to 7.4 mV.
     - breaks split over offset sigma
     - Code 1 must carry six sigmas: code 0 at 10 mV or less, steps near
       40 ps at every corner, an amplifier offset of 5 mV or less and a faster
       wordline rise. The amplifier, mux, wordline drivers, ramp current and
       start of the delay line were changed, a threshold-biased stage makes
       code 0 follow the split's onset, and each port has its own bias
       filter. The goal is met at ss, tt and ff and missed at sf and fs after
       three attempts, which are in the design notes, section Split over
       offset sigma.
     - model bench (code 0 split, steps, split per code); sa_offset
       bench; goal split_over_offset_sigma, pending while below 6
   * - H2
     - split_balance compared reads with different histories (0.711 at tt),
       where the array's four read paths match within 0.7%.
     - breaks split balance
     - After trim both ports read one row in one cycle, each word straight
       after a read of the other word, and the balance is taken over those
       four splits; the reads beside the other port's write stay in bl_split.
     - trim bench (split_balance, and history_balance, a stretch row for the
       spread between reads after a read and after a write)
   * - H3
     - The model bench ran outside CI, so model_agreement was never measured
       there.
     - breaks model agreement
     - The model bench is in the sign-off configuration at every corner, and
       compares the model with the read path slice on the extracted array at
       codes 1 to 7. The sense_codes bench is folded into it and its rows keep
       their names.
     - model bench in CI (model_agreement, sense_code0_early,
       sense_step_least, sense_step_most)
   * - H4
     - The model takes its read current with both wordlines high while its
       reference read had the other port idle.
     - breaks model agreement
     - The slice opens port B's row 15 beside every read with its bitlines
       precharged. The gap was not the state but the lumped load: half of the
       bitline load sits behind the mux, so the model has two nodes and a mux
       lag against the drop (design notes, Model against the read path slice).
     - model bench at every corner: split per code, slope_ratio and
       time_shift_ps over codes 5 to 7
   * - H5
     - A start from the far end of the dummy wordline would put code 0 at
       30 to 55 mV, and the dummy wordline was lighter than a drawn row.
     - costs margin
     - The start stays beside the WLEN buffer. The dummy wordline carries
       four 8 fF loads, the load of an extracted row.
     - sense_code0_early; the model bench prints the dummy wordline's far
       end against rows 0 and 15 (dummy_after_row0_ps, dummy_after_row15_ps)
   * - H6
     - The trim bench's coupling sweep ran three transients beside the
       sign-off's own jobs, and CI time was undercounted.
     - costs CI time
     - The coupling sweep is a bench of its own on a slice of the macro with
       one bit's columns drawn, one ngspice run at a time, and each bench's
       budget is at least twice its time in a whole CI run. The sense_codes
       slice is folded into the model bench, and the function bench holds
       its tight tolerance only where the wordline shuts. The CI still takes
       59.5 minutes against 35 (README).
     - coupling bench (coupling_errors); CI wall time in the README
   * - H7
     - The whole-macro transient stopped at the reference pin on mismatch
       dies at ss.
     - breaks the trim on real dies
     - The bench's port reset was released by the replayed wake ramp, an
       edge with no breakpoint; the reset now follows the pad's own edge,
       15 ns before the first input change.
     - tests/test_reset_release.py; trim bench on mismatch dies at ss and fs
       (design notes, section Trim on mismatch dies)
