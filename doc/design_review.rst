Design review
=============

The plan was reviewed before design work started, and again later from the
specification and the plan alone. Every finding below was reworked into the
plan. The table gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. A finding whose part is not
built yet is covered by a row of the pending list, named in the last column.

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
     - The model is compared at the kept code and the code below, and it
       integrates the read current against bitline voltage.
     - model bench, pending (not built)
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
     - low_supply_pattern row of the trim bench; the run that trims at 25 C
       and reads at -40 and 85 C is pending
   * - R5
     - A trim clamped at code 7 keeps no guard step, and a die that never
       passes has no defined outcome.
     - costs margin
     - A first pass at code 7, or none, fails trim, and the trim bench then
       exits non-zero with no timing figures.
     - tests/test_trim.py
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
     - delay line runs in the design notes; the model bench's delay per code
       is pending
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
     - WLEN came from the raw clock while the row arrives from the port
       registers later, so the previous row opened first and a write could
       corrupt it.
     - breaks function
     - WLEN and WREN are launched by the port logic's go register, which has
       the same clock-to-output as the row register, and pass a copy of the
       predecoder before they reach the NAND3 gates. The function and trim
       benches change rows between accesses.
     - function bench, trim bench; flow constraint pending with the flow
   * - C2
     - A write on one port and a read on the other in the same column and
       different rows couple rail-to-rail swing into the floating bitlines
       of the read, and no bench tried it at the trimmed code.
     - costs margin
     - Port a and port b bitlines are separated by a VSS shield in the
       intended layout, and the array carries the remaining coupling as an
       estimate. The trim and function patterns include opposite-data writes
       in the same column and another row.
     - trim bench, function bench; the sweep of the write edge across the
       sensing window is pending
   * - C3
     - At wake a wordline could rise onto discharged bitlines while VDDP
       ramps, and overwrite retained data.
     - breaks retention
     - The timers hold no state of their own, so reset of the go register
       keeps WLEN and WREN low. Precharge stays on through standby, so the
       bitlines never leave VDD, and the wordline clamps are released last,
       after VDDP is up and reset is released.
     - sleep and wake with read-back in the function bench
