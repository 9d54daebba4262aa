Design notes
============

Each entry is a failure met while the macro was designed or verified, with
its cause and the fix. Figures name the run that gave them.

Power-up from a preloaded state
-------------------------------

A whole-macro transient that starts with ``uic`` skips the operating point,
which cost about 6 minutes of a 16.5-minute function run. The first such run
at tt failed its own wake check: the wordline clamps were still on at the
first edge (10 ns) and released only at 20 ns. Under ``uic`` every node
without an ``.ic`` starts at 0 V, and that includes the internal gate node of
each PSP transistor of the kit. For the first tens of picoseconds every PMOS
is on and every NMOS off, which discharged the wake ramps of the sleep block
and pushed the stored 0 of the cells to about a third of the supply at every
corner (a 1 ns run of the preloaded array at tt, ss, ff, sf and fs). No cell
flipped. The fix is to treat power-up as a wake. The benches preload the
cells, bitlines, wordline drivers, vddp, vssa and the bias, and the first
clock edge comes t_wake (50 ns) after power-up. The read-back script fails a
run if the port reset or the wordline clamps are still active at the first
edge, or at the first edge after a standby.

An operating point with the same preloads held by ``.ic`` was also tried. It
gave a clean state in about 1 minute at tt, but needed dynamic gmin stepping
and was still running after 3 minutes at ss, ff and sf on a loaded machine.

Function bench error count
--------------------------

The first function bench counted wrong bits in the ngspice control language
with ``<`` and ``>``, which are redirections there. Each check added half the
Q voltage and wrote a file named ``supply``, so 4 wrong bits printed 14.4.
The count is now taken by ``benches/readback_post.py`` from the Q pins that
the deck writes, as an integer, and a bit counts as right only within 20% of
the supply from its rail 1 ns before the next edge. A known-answer test
inverts chosen bits and checks that exactly those are counted.

Collision judged as an error
----------------------------

The first function pattern read row 9 word 1 on port A in the cycle in which
port B wrote it, and counted the new data as 4 errors. The two clocks of the
function pattern are in phase, so by the collision rule of the datasheet
(section Operation) its collisions are the reads of a word that the other
port writes in the same cycle. The pattern now finds them itself and leaves
their Q unjudged. The legal case that the collision had displaced, a read
beside the other port's write to another word of the same row, is back in
the pattern, and row 9 is read back after the collision and after a standby.

Initial condition on a port name
--------------------------------

An ``.ic`` on ``xmacro.iref`` made ngspice warn that the node does not exist,
and signoff voids a run on such a warning. A port of an instance is named by
the net outside it, so the reference pin is preloaded as ``iref``.

Reference pin at low current
----------------------------

With IREF at or near 0 A the whole-macro runs stopped on a time step that was
too small, at the reference pin: the iref_ramp run at tt at the first edge,
and the leakage run at ss as the macro woke. Two changes were needed. The
reference now leaves the bench through 10 Mohm and 200 fF, as it would from
an off-macro source, since a bare current source with no current leaves the
diode node without a defined level. That alone was not enough in the full
macro, so the two benches that run with a starved bias use ``reltol=1e-4``,
which got both through. A deck of the bias and two delay lines alone did not
fail at ``reltol=2e-3``, so the cause lies in the full matrix, and the other
whole-macro benches stay at ``1e-3`` for their CPU time. The iref_ramp run at
tt took 8.6 CPU minutes at the tighter tolerance.

After the sense redesign, whose starving devices put four times the gate on
the bias node, the planted footer fault's leakage run at ff stopped on a
too-small time step at the reference pin as the macro woke, after it had
printed 3.72 nA per bit, so the fault was not caught. With 1 pF at the pin
instead of 200 fF (a pad and its wire), that run went through and missed the
row; 10 times less resistance at the pin, or ``rshunt``, did not help. The
leakage bench, the one with no reference current, uses 1 pF.

With the MIM trim units in the delay line, the trim search at ss stopped on
a too-small time step at the reference pin 10 ns into the power-up, so the
trim rows at ss had no value (CI run of commit 1b2e2f3). A copy of that
search deck, cut at 14 ns and run by hand, stopped at the same point with
200 fF, and ran through with 1 pF at the pin or with a maximum step of 0.4
or 0.2 ns. The trim bench now has 1 pF at the pin. The whole trim at ss then
ran through in the CI run of commit dc3546c.

On fixed-seed mismatch dies at ss the trim search still stopped about 10 ns
in on 2 of 3 dies, with the same message, at 1 pF and ``reltol=1e-4``. The
cause was in the benches' stimulus, not at the pin. Under ``uic`` the sleep
block replays its wake from 0 V, and the port reset, held by the bench only
until 2 ns, was then released by the sleep block's own ramp about 10 ns in,
a self-timed edge of about 1 ns on which ngspice had no breakpoint. The
failing runs stopped on that edge, with ngspice naming the reference pin.
The benches now hold RST_N low until
15 ns before the first input change, so the reset leaves on the pad's own
50 ps edge after the wake ramps are up, and ngspice places a breakpoint on
it. A unit test checks the release time of each whole-macro pattern. The
function bench still needs ``reltol=1e-4``: at ``1e-3`` its transient stopped
at the wake from standby, about 206 ns in. With a 0.5 ns maximum step it
stopped there at ss at both ``3e-4`` and ``1e-4``, with 200 fF or 1 pF at
the pin (``signoff sim`` of commit b7b7578, 205.7 ns), so the generator's
whole-macro decks keep their 0.2 ns step. The iref_ramp bench runs
at ``3e-4``, which read every bit right with SAE once a read at tt in 8
minutes against 12 at ``1e-4``. The trim bench stays at ``1e-4``, because
``3e-4`` raised its split at SAE at ss by 1 mV. The mismatch-die runs are in
section Trim on mismatch dies.

Sense-amplifier offset over its budget
--------------------------------------

The offset sigma of the StrongARM behind its mux was 13.6 mV at ss and up to
22.6 mV at ff (40 samples a corner), against the 8 mV of the plan. Turning
mismatch on for one group at a time at tt (20 samples) gave 14.9 mV from the
cross-coupled NMOS pair (1/0.2 um), 6.5 mV from the input pair and about 2 mV
from each of the mux, output latch and reset devices. With its inputs near
VDD the input pair is overdriven and gives less than unity gain ahead of the
latch, so the latch's own mismatch dominates.

Sizes tried with the sa_offset bench at tt, 40 samples (``signoff sim
signoff/scratch_sa_*.toml sa_offset --samples 40`` on 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Input pair (um)
     - Latch, both types (um)
     - Sigma at tt (mV)
     - Note
   * - 2.4/0.25
     - 1/0.2
     - 18.2
     - the first cut
   * - 2.4/0.25
     - 2/0.3
     - 13.3
     -
   * - 4/0.3
     - 2/0.3
     - 11.1
     -
   * - 4/0.3
     - 4/0.4
     -
     - one sample's latch did not resolve within 1.5 ns near its trip point
   * - 2.4/0.25
     - 3/0.4
     -
     - the same
   * - 4/0.3
     - 3/0.3
     - 9.6
     - two samples unresolved at ss
   * - 4/0.3
     - 3/0.2
     - 10.3
     -
   * - 6/0.2
     - 3/0.2
     - 8.2
     - kept: 6.1 (ss), 7.1 (sf), 8.1 (fs), 11.1 (ff)

A longer latch gate slows regeneration as the square of its length, and at
ss a sample whose split sat within 0.3 mV of its trip point then stayed
unresolved to the end of the run. The kept amplifier has a wide, short input
pair, whose gain ahead of the latch divides the latch's share, and a latch
three times wider at the same length.

Offset bench
------------

The first offset bench searched only +-60 mV, 3.3 sigma at tt, and one
sample sat at -53 mV. It now searches +-200 mV in 12 halvings. At ss one
sample lay within 0.01 mV of its trip point, where both latch outputs dipped
through the NAND threshold before one recovered, and q had not settled by the
end of the run. The decision is now taken from the latch outputs, and q is
judged only at the two ends of the bracket. Every result is set to a failing
value before each transient, because a ``let`` that reads a missing vector
keeps the old value.

Read SNM post script
--------------------

If the second sweep of the SNM bench fails, ``wrdata`` writes the first sweep
again under swapped names, and a sweep that stops short of the supply would
still have given a figure. The post script now requires the forced node to
follow its sweep within 1 mV from 0 V to the supply.

Trim bench time and tolerance
-----------------------------

The first trim bench capped the time step at 5 ps, which would have taken
hours a corner. At ``reltol=1e-3`` and larger steps, SAE came 20 to 35 ps
late against a 10 ps step, about one trim code, and the balance swung from
0.957 to 0.9995 with the step, while the search at ss twice stopped on a time
step too small at the reference pin. At ``reltol=1e-4`` a maximum step of
50 ps to 0.5 ns moved the access time by under 0.1 ps and the split by under
1 mV, so the bench runs there with a 0.2 ns maximum step. A search through
all eight codes in one transient took 15.1 CPU minutes at tt, so the search
is paused after each code and ended at the first passing one, as a tester
would. At tt the search and the read took 5.1 and 7.1 CPU minutes, at ss 5.1
and 7.2. Each further code adds about 4.5 minutes at ss, so a first pass at
code 4 or later would pass the 30-minute limit of one run.

The first trim pattern alternated port A between rows 15 and 7, which differ
in one address bit. Every judged read now follows an access by its own port to
row 0, whose word in the same column holds the opposite data.

With the present sense timing code 0 passes at tt and at ss, and code 1 is
kept. The split at sense enable is then 632 mV at tt and 461 mV at ss, against
the 80 mV that the plan aims at (F4).

Wordline enable against the new row
-----------------------------------

The wordline_order bench found no race. WLEN follows the later of the new
predecoded inputs by 62.5 ps at ff and 148 ps at ss, and the old row stays
below 1 mV at every corner. In a run outside the project with 80 fF added to
each row net, WLEN came 210 ps before the new row and the old row opened fully, which
shows that the bench catches a late row. The synthesised port logic has no
clock tree, so about 60 ps is the skew that the placed port logic may add
between the row registers and the go register.

Function run at ss
------------------

In the first whole CI run the function bench at ss stopped on a time step
that was too small at the reference pin 72 ns into the run, at
``reltol=1e-3``, while tt, ff, sf and fs read all 60 bits right. At
``reltol=1e-4`` the ss run read all 60 bits right, in 13.1 CPU minutes, and
the tt run took 12.1, over the 8 minutes planned for it. The function bench
stays at the tighter tolerance, with the trim, iref_ramp and leakage benches.
The power bench, which averages the supply current and met its row at tt,
stays at ``1e-3``.

Sense timing that trims (F4, F5, G1, G3)
----------------------------------------

The first cut fired SAE through three fixed gates after the delay line, so
code 0 already split the bitlines by hundreds of millivolts and every die kept
code 1 (F4); the wordline stayed open after sensing (F5); and SAE could fire a
second time at the falling clock (G3). Each try below was run on the
sense_codes slice (port A's read path with bit 3's 16 x 4 cells drawn in
full) by hand in ``ngspice`` on 2026-12-22, at tt, ss and ff and, from the
fourth try on, at tt, ff, sf and fs at 1.08 V as well.

1. Ramp started from the dummy row gate through a NOR read qualifier, one
   skewed inverter to SAE. Code 0 fired SAE 170 ps (tt) after the dummy
   gate, with 317 mV of split: the NOR, a ramp with 20 fF of base load at
   120 uA and an inverter that drives 45 fF from a slow ramp took longer
   than the wordline and the cell. The 100 ps arm pulse also left the ramp
   part charged, the keeper then held it, SAE did not clear, and every Q
   read 0.
2. A stronger SAE pull-down and a keeper gated by ``done`` (forced low by
   the arm pulse) fixed the clearing, but the higher codes fired earlier
   than code 0: the trim loads charged only through their pmos switches,
   which conduct well only while the load is the higher side, so the ramp
   shared its charge with half-charged loads and began lower the larger the
   code. Each load got its own set device.
3. The start moved to the input of the WLEN buffer (``wl_on``, a copy of the
   predecoder stage with the read qualifier), so that the fixed path overlaps
   the WLEN buffer, the row gate and the wordline rise, as G1 asks of a start
   from the dummy row gate, which alone was too late. Loads of 2.25 um2 gave
   60 to 80 ps a code; 0.8 um2 loads gave 30 to 40 ps.
4. In the trim bench at tt the read that followed a read of the other value
   on the same port had 63 mV of split where the others had 91 to 106 mV at
   the same SAE time: the amplifiers reset when SAE cleared at the next edge,
   after precharge had let go, and their kick stayed on the bitlines. The
   access (``wl_on``) now waits for SAE to fall and for the arm pulse to end,
   and precharge follows ``wl_on``, so the reset lands while precharge is on.
   A write turns precharge off at go, before its drivers pull.

The wordline closes from SAE (``wl_on`` is go and not SAE and not arm), and
precharge turns on only when ``wl_on``, the write enable and the dummy
wordline are all low. SAE is the output of a latch: the ramp is held low by a
keeper once it has fallen, and is set high again only by the arm pulse after
the next rising edge, or by reset. The falling clock pulls the ramp down
through its own unstarved pair, gated by start, so SAE fires at the falling
edge of a read even with no IREF, and never on a write.

The step from code 0 to code 1 stayed short in three tries, each run on the
slice at ss, tt, ff and sf at 1.08 V:

a. No base load on the ramp, starving device 16 times a 2 um diode: code 0
   at 31 to 36 ps and code 1 at 37 to 42 ps at ss after the dummy gate, a
   step of 6 ps; 15 to 17 ps at tt, sf and fs.
b. The same with a quarter of the tail capacitance (0.5 um diode, 8 um
   starving device), to leave the bare ramp above the threshold after the
   tail takes its charge: the same delays within 2 ps, so the tail was not
   the cause.
c. A base load of one code (0.8 um2) on the ramp: code 0 and code 1 at
   75 and 68 ps at ss, 66 and 75 ps at tt. The waveforms showed why: at ss
   the unit load stays 0.4 V above the ramp near the SAE threshold, where its
   pmos switch has little gate drive left, so it adds almost nothing on its
   own. An nmos beside each switch, and loads whose channels a bit's inverter
   holds at vss, were tried next; they made the steps 10 to 18 ps and not
   monotonic (code 4 before code 3 at tt), and were taken out.

Try c stood through the CI run of commit f81a168, where the step from code 0
to code 1 was -0.2 ps at ss. Two more tries followed:

d. Binary-weighted MIM units (``cap_cmim``, 2.4 by 2.4 um, about 9 fF; one,
   two and four of them), each switched at its bottom plate by an nmos to
   vss, so that the switch conducts fully at any level of the ramp. While
   its bit is off, a 0.5 um pmos ties the unit's bottom plate to the ramp,
   so the unit holds no charge; left floating, a unit came out of the
   power-up charged and loaded the first reads as an on unit would. Part of
   the short step at ss came from the bench: its first read of code 0 fell
   while the bias preload was still settling (at ss, 0.45 V at 15 ns against
   0.47 V settled), and fired SAE 28 to 32 ps late. The sense_codes bench now
   starts its first edge at 20 ns. In the CI run of commit 1b2e2f3 the step
   from code 0 to code 1 was 34.0 ps at ss, but the top steps shrank: the
   shortest step was 24.1 ps at ss, 19.1 at sf, 16.2 at tt, 13.1 at fs and
   11.6 at ff, each between codes 6 and 7. A run of that tt deck by hand with
   the ramp saved showed why: the 4 um arm device left the ramp at 0.90 V at
   the end of the 200 ps arm pulse with all seven units on, and the idle hold
   brought it only to 1.035 V by the next access, against 1.11 V at code 0.
   The access also began 130 ps later at code 7, since SAE falls only once
   the ramp is up.
e. The arm device 12 um wide, with its inverter 6 and 3 um, so that the ramp
   charges fully within the arm pulse at every code. With the 2.4 um units
   the steps were 18.7 to 25.2 ps at ff and 33.4 to 39.8 ps at ss, and the
   steps that turn unit 0 on were up to 6 ps shorter than the others, since
   the off-state bottom plate and switch drains take a larger share of a
   single unit. Unit 0 is now 2.5 um and the units of bits 1 and 2 are 2.45
   and 2.44 um. Runs by hand of the sense_codes decks of the CI run of commit
   1b2e2f3 with the delay line so edited (2026-12-23) gave steps of 20.7 to
   24.2 ps at ff, 35.7 to 39.2 ps at ss, 27.7 to 30.5 ps at tt, 27.9 to
   31.0 ps at sf and 27.3 to 30.2 ps at fs, with at most 4.2 mV of split at
   code 0 (ff). The margins to 20 and 40 ps are under 1 ps at ff and ss: the
   MIM units do not track the corners as the gate loads did, and the ramp's
   current and the level at which SAE fires put the ss step 1.7 to 1.9 times
   the ff one. Two side tries were dropped: a dummy pmos on the ramp driven
   by arm, to cancel the arm device's turn-off kick (code 0 starts about
   30 mV above code 7), raised code 0 to 134 ps and its split to 35 mV at
   ff; a slower arm_n rise widened the spread of the steps.

The design keeps try e, whose CI figures stand in the tables below.

The delay from the dummy row gate to SAE and the split at the sense
amplifier gates at SAE (both at half supply), from the sense_codes bench at
1.08 V in the CI run of commit dc3546c (extracted bitline loads; the lower
split of the reads of row 0 and row 15, and the later SAE):

.. list-table::
   :header-rows: 1

   * - Delay (ps), code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 98.3
     - 99.8
     - 88.8
     - 94.1
     - 103.2
   * - 1
     - 127.8
     - 138.0
     - 110.3
     - 123.4
     - 131.5
   * - 2
     - 157.9
     - 176.1
     - 133.4
     - 153.7
     - 161.7
   * - 3
     - 187.7
     - 215.3
     - 155.6
     - 183.5
     - 191.5
   * - 4
     - 218.3
     - 253.6
     - 179.8
     - 214.5
     - 221.7
   * - 5
     - 246.8
     - 291.7
     - 201.3
     - 243.1
     - 250.6
   * - 6
     - 275.0
     - 327.4
     - 222.7
     - 271.7
     - 278.5
   * - 7
     - 302.7
     - 363.7
     - 243.4
     - 299.6
     - 305.8

.. list-table::
   :header-rows: 1

   * - Split (mV), code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 0.4
     - -0.1
     - 3.9
     - 0.4
     - 0.8
   * - 1
     - 6.6
     - 0.7
     - 15.3
     - 6.1
     - 6.7
   * - 2
     - 23.4
     - 8.5
     - 35.6
     - 23.1
     - 22.4
   * - 3
     - 49.5
     - 29.3
     - 61.2
     - 49.5
     - 47.4
   * - 4
     - 82.7
     - 59.4
     - 94.4
     - 83.0
     - 79.3
   * - 5
     - 120.0
     - 95.6
     - 127.9
     - 117.6
     - 116.6
   * - 6
     - 155.9
     - 130.6
     - 162.8
     - 151.6
     - 153.2
   * - 7
     - 193.4
     - 167.9
     - 196.0
     - 185.1
     - 191.4

Each code adds 20.7 to 24.2 ps at ff, 27.3 to 31.0 ps at tt, sf and fs, and
35.7 to 39.2 ps at ss. Code 0 fires with at most 4.2 mV of split (ff). At ss
a die with a 4-sigma amplifier offset (22 mV at the 5.53 mV sigma) would first
pass at about code 3 (29.3 mV) and keep code 4, so code 7 leaves room.

The trim bench in the same CI run, searching at 1.08 V on row 15 word 3 and
reading at the corner's supply (extracted array):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong bits at code 0
     - Kept code
     - Read access (ns)
     - Split at SAE, port A and port B (mV)
   * - tt, 1.2 V
     - 0
     - 1
     - 1.242
     - 31.2, 43.2
   * - ss, 1.08 V
     - 0
     - 1
     - 1.977
     - 0.8, 0.9
   * - ff, 1.32 V
     - 0
     - 1
     - 0.904
     - 67.6, 100.0
   * - sf, 1.08 V
     - 0
     - 1
     - 1.550
     - 5.5, 8.1
   * - fs, 1.08 V
     - 0
     - 1
     - 1.588
     - 6.0, 9.1

Code 0 passes on the worst row and column at every corner. It failed at tt,
ss, sf and fs with the first amplifier (CI run of commit f1b6c2c), and passes
since the amplifier was resized, because the larger latch takes longer to
decide and resolves the split that forms meanwhile (section Split over
offset sigma). The split at SAE is taken where SAE crosses half the supply,
so at ss the kept code reads right with under 1 mV there.

Port A's split at SAE is lower than port B's at every corner, in the read
that follows a read of the other value by the same port. Holding precharge
on until SAE has fallen (try 4) did not change it, so the amplifiers' reset
is not the cause. The cause is in the section on the split balance below.

Since the access waits for the arm pulse, WLEN follows the new row by 182 ps
(ff) to 424 ps (ss) in the wordline_order bench, with the old row under
0.6 mV (CI run of commit f1b6c2c).

Split balance and the history of a read
---------------------------------------

The trim bench's read at the kept code judges two reads on each port. At tt
in the CI run of f1b6c2c port A split 74.3 mV at SAE and port B 99.5 mV. The
read transient was repeated with more nets saved (a copy of the trim bench's
read, run through ``signoff sim`` at tt, schematic, 2026-12-23), and the split
of every read was printed:

.. list-table::
   :header-rows: 1

   * - Read
     - Cycle before, same port
     - Other port
     - SAE after CLK (ps)
     - Wordline to SAE (ps)
     - Split (mV)
   * - A, 60 ns
     - read of the other value
     - writes the same row
     - 870
     - 61
     - 74.3
   * - B, 80 ns
     - write
     - writes the same row
     - 852
     -
     - 104.1
   * - B, 100 ns
     - write
     - writes the same column, other row
     - 849
     -
     - 99.5
   * - A, 110 ns
     - write
     - writes the same row
     - 849
     - 77
     - 115.1

The four bits of one read split alike, so the array paths were not the
cause. Three things moved the read at 60 ns:

- The ramp of the delay line started lower. After a read the ramp is at
  0 V and the arm pulse recharges it in about 200 ps; after a write it has
  stayed high and each arm pulse's falling edge pumps it above VDDP. It
  started 40 mV lower after a read, and SAE came 9 ps earlier after the
  start of the access.
- VDDP sagged 60 to 80 mV behind the 100 um header for the first nanosecond
  of every access, more after a read, when eight amplifiers reset and both
  ramps recharge. The wordline came 7 ps later after its start.
- The other port's wordline on the same row rose 9 ps before port A's at
  60 ns and 30 ps after it at 110 ns, and while both are high the cell
  feeds both ports.

Attempts, each a change and its run of the same read at tt (schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - Splits, A 60 / B 80 / B 100 / A 110 (mV)
     - Lowest over highest
   * - none
     - 74.3 / 104.1 / 99.5 / 115.1
     - 0.65
   * - VDDP decoupling four times larger (32 of 10/5 um)
     - 94.9 / 127.2 / 123.1 / 136.7
     - 0.69
   * - header four times wider
     - 100.9 / 133.5 / 130.3 / 142.1
     - 0.71
   * - ramp set through a gate whenever idle
     - 292.1 / 305.7 / 324.0 / 313.5
     - 0.90, but SAE 100 ps later, so the trim range moved
   * - idle hold of 6 um, header four times wider, new amplifier
     - 147.8 / 159.6 / 163.4 / 170.6
     - 0.87, SAE 45 ps later
   * - the same with the header twice as wide
     - 132.7 / 148.6 / 151.5 / 159.6
     - 0.83

The header four times wider raised standby to 2.70 nA per bit at ff, too
close to 3 nA once extracted, so the header is twice as wide (200 um a
device). The idle hold (two series PMOS from VDDP to the ramp, gated by SAE
and wl_on) keeps the ramp at VDDP from the fall of SAE to the next access,
so its start no longer depends on the cycle before. Its drain loads the ramp,
so the hold was cut to 3 um and the base load halved, which brought code 0
back to 0.9 mV of split at tt (sense_codes slice, extracted loads, 2026-12-23).
What is left is the other port's wordline timing, which follows that port's
own history, and the VDDP sag that remains. Both act on a read of one port
alone, not on the array's paths, whose four read currents match within 0.7%
on the extracted array (array bench). split_balance stays in the pending
list with these attempts.

The reads above compare one port's read after a read with the other port's
read after a write, so the history of each read, not the array, set the
balance. The trim bench's read at the kept code now has both ports read row
15 word 3 in one cycle, the 0 word straight after a read of the 1 word and
the 1 word straight after a read of the 0 word, and split_balance is the
lowest over the highest of those four splits at each port's SAE. The reads
beside the other port's write of the same row stay among the judged reads
whose lowest split is split_mv, and history_balance prints the spread
between one port's reads after a read and after a write.
With that pattern (``signoff sim`` of the trim bench at tt, commit 1775673,
extracted array, 2026-12-23) the kept code is 1 and the four splits are
30.8 mV (bl_a), 30.1 mV (blb_a), 29.2 mV (bl_b) and 29.9 mV (blb_b), a
balance of 0.9495 against the 0.95 of the specification, with
history_balance 0.9228. Port B's splits sit about 1 mV below port A's at the
same code, which is about one picosecond of SAE against the wordline at
the bitlines' slope.

With a bias filter for each port's delay line (section Split over offset
sigma, attempt 3), which stopped one port's ramp from moving the other's SAE,
the kept code at tt is still 1 and the four splits are 47.5 mV (bl_a),
46.7 mV (blb_a), 45.7 mV (bl_b) and 46.6 mV (blb_b), a balance of 0.9617,
with history_balance 0.9530 (``signoff sim`` of the trim bench at tt, commit
b7b7578, 2026-12-24).

Trim search without a read after a read
---------------------------------------

With the new amplifier, the extracted loads and the idle hold, the trim
search first passed at code 0 at ss and tt, and the read at the kept code 1
then missed 4 bits at both (``signoff sim`` of the trim bench, 2026-12-23).
The search group read every value after a write, so it never met a read
straight after a read of the other value. The first two cycles of each
search group now read both words of the column in turn on both ports, so
each port reads one value straight after the other. The search transient
also runs at a 0.5 ns maximum step, which the trim bench's own comparison of
steps allows, to pay for the codes that it may now step through.

The stricter search then failed codes 0 to 2 at ff with 8 wrong bits each,
and every wrong read had kept the word of the read before. The amplifier's
reset devices were still the 0.5 um ones of the first cut, sized for a
latch of 1 um, and within the 500 ps between the fall of SAE and the next
SAE they left the larger latch short of its reset, so it fell back to the
last decision. The reset devices are now 1.5 um on the outputs and 1 um on
the internal nodes, and the SAE lumps of the slice and wordline_order
benches follow. The extra SAE load made code 0 fire later, with 19.4 mV of
split at ff in the sense_codes slice, so the SAE inverter went back to 6 and
2 um and the base load to 0.4 um, which gives 8.5 mV at ff and 0.6 mV at tt.

With that, the search first passes at code 0 at ss and ff, and the read at
the kept code 1 is right at both. At ss the split at SAE is then -0.5 to
-0.1 mV on all four lines: SAE fires before the wordline has moved the
bitlines, and the amplifier resolves on the split that forms while it
decides. The trim bench prints that lowest split as it is and leaves out the
balance, which has no meaning when no line splits the right way. Code 0 no
longer fails at ss, so the trim keeps one step on a die with no offset, and
at ss that step lies before the bitlines move. This is open under the goal
split_over_offset_sigma.

Split over offset sigma
-----------------------

The goal divides the lowest split at SAE after trim by the amplifier's
offset sigma at each corner. An amplifier with no offset resolves any split
that has the right sign, including the split that forms while it decides,
so the trim bench's die, which has no offset, passes at code 0 and keeps
code 1 at every corner. The split at code 1 on the whole macro must
therefore reach six sigmas, and code 0 must stay at 10 mV or less
(sense_code0_early), so that a die whose worst amplifier has a larger offset
fails code 0 and the trim acts. The pending row trim_code0_ss, which asked
code 0 to fail at ss on the trim bench's die, was dropped for the same
reason: a die with no offset cannot fail code 0 while its split has the
right sign. The corners read at 1.08 V bind.

Before the review of the trim, the amplifier was resized (section
Sense-amplifier offset over its budget), the search was made to read each
value straight after the other (section Trim search without a read after a
read), and the delay line was given MIM trim units and a stronger arm
device. None of them raised the kept split, which was 0.75 mV at ss, 5.50 at
sf and 5.95 at fs against sigmas of 5.53, 6.49 and 7.41 mV (CI run of commit
dc3546c), a lowest ratio of 0.14.

Three attempts followed, each measured with ``signoff sim`` at 1.08 V on the
extracted array:

1. Tracking start stages in the delay line, twice the ramp current and
   trim units, a wider amplifier pair (12 um) and latch, a stronger SAE
   inverter and wordline drivers, and the load of an extracted row on the
   dummy wordline (commit 918fb9f). The sigma fell to 4.08, 4.60 and 4.86 mV
   at ss, sf and fs, but code 0 still fired at 1.4 mV of split at ss, and
   the trim bench's split at code 1 was 4.57 mV there, a ratio of 1.12.
2. A threshold-biased foot on the second tracking stage (commit 79ac7ed):
   a 3 um device whose gate sits one PMOS threshold below the supply, set
   by a diode and a quarter-IREF sink, so the stage slows where both
   thresholds are high. Code 0 moved 27 ps later at ss, 15 at sf, 5 at fs
   and 3 ps earlier at ff, and the slice's code 1 rose to 26.4 mV at ss.
   The read mux pass devices went from 0.8 to 1.2 um, because at SAE the
   amplifier saw a third of the bitline split, with the latch at 8 um to
   hold the sigma at fs (commit 452bbbd). The trim bench's split at code 1
   at ss was 15.9 mV, still 10 mV below the slice. Resizing the delay
   line's gates or its SAE inverter, switched or fixed caps on the ramp's
   tail, a series device on the ramp and a detector merged into the start
   were all tried in hand runs of the slice and dropped: each either moved
   code 0 at ff as much as at ss or left the ramp's slow last stretch, which
   sets the fixed part of code 0, as it was. A 1.6 um mux raised the sigma
   at fs to 5.53 mV.
3. A bias filter for each port (commit b7b7578). Both delay lines had
   shared vbn, and each ramp's start kicked it up through its starving
   device, by 15 mV for one port and 30 mV when both ports read in one
   cycle, so SAE came 18 ps earlier against the wordline on the trim
   bench's reads of one row from both ports than on a read of one port
   alone. The same read with an ideal 5 pF on vbn gave 24.5 mV at ss. With
   a filter for each port, the trim bench's split at code 1 is 22.85 mV at
   ss, 24.81 at sf and 25.04 at fs.

The split at SAE against code on the sense_codes slice at 1.08 V, the lower
of the reads of rows 0 and 15 (``signoff sim``, commit b7b7578, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Code
     - ss (mV)
     - sf (mV)
     - fs (mV)
     - tt (mV)
     - ff (mV)
   * - 0
     - 6.9
     - 8.7
     - 7.8
     - 8.1
     - 7.2
   * - 1
     - 28.2
     - 28.5
     - 27.4
     - 28.9
     - 23.9
   * - 2
     - 57.0
     - 55.9
     - 55.7
     - 57.4
     - 48.7
   * - 3
     - 89.2
     - 85.8
     - 88.0
     - 89.2
     - 77.1
   * - 4
     - 119.1
     - 113.8
     - 121.6
     - 120.2
     - 106.7
   * - 5
     - 151.1
     - 142.5
     - 156.2
     - 153.3
     - 136.3
   * - 6
     - 180.3
     - 168.9
     - 188.0
     - 183.4
     - 165.5
   * - 7
     - 210.3
     - 196.6
     - 220.9
     - 213.5
     - 194.1
   * - Steps (ps)
     - 36.7 to 39.6
     - 28.7 to 30.6
     - 29.1 to 31.0
     - 28.6 to 31.2
     - 22.6 to 23.8

The kept split on the whole macro against the sigma of 40 amplifier
samples (sa_offset bench, ``signoff sim`` of commit 452bbbd at ss, sf and fs
and of commit b7b7578 at tt and ff, whose amplifier and mux are the same):

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at SAE, code 1 (mV)
     - Offset sigma (mV)
     - Ratio
   * - ss, 1.08 V
     - 22.85
     - 3.65
     - 6.26
   * - sf, 1.08 V
     - 24.81
     - 4.19
     - 5.92
   * - fs, 1.08 V
     - 25.04
     - 4.74
     - 5.28
   * - tt, 1.2 V
     - 44.11
     - 4.82
     - 9.15
   * - ff, 1.32 V
     - 58.58
     - 6.81
     - 8.60

The tt and ff figures are from the trim bench at 1.2 and 1.32 V (``signoff
sim``, commit b7b7578). The goal is met at ss, tt and ff and missed at sf
and fs, where the trim steps are
about 30 ps against nearly 40 at ss. The step follows the ramp's slope,
which is 1.3 times steeper at fs than at ss, and ss is at 39.6 ps against
the 40 ps of sense_step_most, so a longer step at fs would break that row at
ss. Closing fs with today's step would need a sigma of 4.17 mV there, or an
SAE trip that sits on the linear part of the ramp at every corner, which
the single PMOS-input SAE inverter does not give. The goal stays on the
pending list with these figures.

Layout of the array
-------------------

The array is drawn by ``layout/twinport_array.py`` from the kit's SG13_dev
PCells in a 5.4 by 2.5 um cell. Each half holds one inverter with its two
pass gates and pull-down halves on one diffusion, and the right half is the
left turned by 180 degrees, so the four read paths are copies of one. Every
bitline has a ground or supply line 0.25 um away on each side on Metal2, and
wordlines run on Metal3. Extraction gives 18 fF of wire per bitline and 32 fF
per wordline, against the 8 and 13 fF estimated, and 0.024 fF between a port
A bitline and its port B neighbour, against 0.4 fF estimated. In the first
cut the q metal crossed under the inner bitlines only, so their capacitance
was 1.2 fF higher and the balance was 0.945. q now also runs under the outer
bitlines, which gives 0.981. The wordlines first sat 0.32 um from the
mirrored row's wordline of the same port, which gave 16.9 fF between them.
They were moved to 0.7 um from the cell's centre line, which leaves 9.2 fF.
With the extracted array the leakage bench stopped on a too-small time step
at the reference pin during the wake at ff with a 10 ns maximum step. It
ran through at 2 ns, until the header was doubled: in the CI run of commit
f81a168 the wake at ff stopped there again, 8 ns after the end of standby,
and the leakage rows at ff had no value. At a 1 ns step it runs through
(``signoff sim`` at ff, 2026-12-23: 2.20 nA per bit, drift 3.3%, wake
wordline 13.0 mV, no cell flipped). The sense_codes slice now carries the extracted 18 and
32 fF in place of the estimates. In the CI run of commit dc3546c the leakage
run at ff was stopped at its 10-minute budget, while a second sign-off run
shared the machine, so its rows at ff had no value again; the bench's budget
is now 20 minutes, against 3.5 CPU minutes on a quiet machine.

Port B writing beside a port A read
-----------------------------------

The ports have their own clocks, and each column's port A and port B
bitlines run side by side. When port B writes the inverse of the word that
port A reads into another row of the same column, its write driver pulls
down the line beside the one that port A's read must keep high. The trim
bench takes this case in a third transient at the kept code and the
corner's VDD. Port A reads word 3 of rows 15 and 0, which hold opposite
words, in turn. In each cycle port B writes the inverse into word 3 of
another row, which held port A's word, so every write flips its cells. The
cells are checked 9 ns after each write. Port B's write driver pulls at go,
before port A's wordline rises, so port B's edge is delayed to place its
bitline fall rather than its clock. The fall lands at five points, a quarter of port A's sensing window
before its precharge release, at a quarter, half and three quarters of the
window, and a quarter after its SAE, with the window taken from a short
transient of its own. A sweep that misses either half of the window can show wrong
bits but not their absence, so it then prints no figure and the row fails.
A five-point sweep inside the window alone was tried in the CI run of commit
14a2531: at ss the falls came up to 100 ps earlier than the read transient
placed them and missed the late half.

The first runs, on the schematic with estimated loads and seven points (a
quarter window before the release and after SAE as well), read every bit
right at tt, ss, ff and sf (``signoff sim`` of the trim bench, 2026-12-23,
design of commit f1b6c2c). The coupling took 15 to 20 mV off the split at
SAE, most when the fall landed mid-window. At ss the split at SAE fell to
-12.8 mV, and the amplifier still resolved every read, because the split
grew to 70 mV within 100 ps after SAE. The transient took 12 to 16 CPU
minutes with seven points. The row coupling_errors holds it at every corner.

On the extracted array in the CI run of commit f81a168, the trim kept code 1
at ss with SAE ahead of the bitlines (-0.5 to -0.1 mV of split), and port B's
write flipped 26 bits of port A's reads there, with none wrong at tt and ff.
With code 1 a full step after code 0 (tries d and e of the section Sense
timing that trims), every bit was right at every corner in the CI run of
commit dc3546c. The least split at SAE over the sweep was -4.16 mV at ss,
1.39 mV at sf and fs, 28.4 mV at tt and 72.4 mV at ff.

The sweep ran inside the trim bench as three whole-macro transients side by
side, which took 17 to 21 CPU minutes a corner and more cores than the
sign-off counted (section Time of the CI run). It is now a bench of its own
on a slice of the macro: both ports' logic, timer, row decoder and delay
line, the bias mirror, and bit 2 drawn in full on each port, which is its
four columns cut from the extracted array with their wire, precharge,
column mux, write driver and amplifier. The other three bits of each port
are lumped as the gate load that they put on the wordlines and the shared
nets. At tt the slice read every bit right, with a least split of 54.6 mV
at SAE, in 2.6 CPU minutes for the window and 15.3 for the sweep at
``reltol=1e-4`` (``signoff sim`` of the coupling bench, commit 8fbb166).
The same sweep deck at ``3e-4`` took 10.6 CPU minutes, read every bit right,
and gave a least split of 53.7 mV with every SAE within 3 ps, while ``1e-3``
had lowered the least split by 8.9 mV in an earlier run. The bench runs at
``3e-4``.

Crossings
---------

The locked corners pair slow transistors with the low supply and cold, and
fast ones with the high supply and hot. The crossings below take the other
combinations that the ranges allow. Each block's shortest bench was run
once at each, nominal (no mismatch samples), on the schematic with estimated
wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Res, cap and HBT
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - sf_hot
     - sf
     - 1.08
     - 85
     - typical
   * - fs_cold
     - fs
     - 1.08
     - -40
     - typical
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs

``make crossings`` runs them outside CI. ``scripts/crossings.py`` writes
``build/crossings/crossings.toml`` with the library, cells and benches of
``signoff/twinport.toml``, the crossings as corners, and every row of the
project and the lock on those benches that takes no samples and is not a
stretch row. The rows are copied without their ``corners``, so signoff
judges each of them at the crossing it runs. Each run is ``signoff sim
build/crossings/crossings.toml BENCH --corner NAME`` in a folder of its own
under ``build/crossings/runs``, two at a time, and ``summary.md`` there
collects the figures and rows. The sense_codes bench runs at 1.08 V at every
crossing, as its rows ask.

The figures below are from ``make crossings`` on 2026-12-23 with the
scripts of commit 210b709, and from ``python3 scripts/crossings.py
build/crossings --only trim_search`` with those of commit b3a3936. Both ran
the circuits, benches and measurement code of commit f1b6c2c, which later
commits leave unchanged. Each function run took 11.0 to 12.8 minutes on a
machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - ss_bcs
     - ff_wcs
     - Result
   * - function_corners (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - function_bits_checked (bits)
     - 48 or more
     - 60
     - 60
     - 60
     - 60
     - 60
     - 60
     - met
   * - wordline_precharge_gap (ps)
     - 0 or more
     - 220.9
     - 85.6
     - 151.3
     - 200.3
     - 245.7
     - 80.6
     - met
   * - wordline_order_lead (ps)
     - 0 or more
     - 431.0
     - 174.2
     - 325.8
     - 340.0
     - 419.6
     - 182.5
     - met
   * - wordline_order_glitch (mV)
     - 100 or less
     - 0.36
     - 0.55
     - 0.34
     - 0.43
     - 0.35
     - 0.51
     - met
   * - sense_code0_early at 1.08 V (mV)
     - 10 or less
     - -0.1
     - 2.8
     - 0.0
     - 0.5
     - 0.0
     - 0.8
     - met
   * - sense_step_most at 1.08 V (ps)
     - 40 or less
     - 36.3
     - 35.5
     - 36.8
     - 34.1
     - 34.7
     - 35.3
     - met
   * - sense_step_least at 1.08 V (ps)
     - 20 or more
     - 5.3
     - 19.7
     - 14.4
     - 12.1
     - 2.3
     - 19.3
     - missed at every crossing
   * - standby_leakage (nA per bit)
     - 3 or less
     - 0.053
     - 0.103
     - 0.380
     - 0.028
     - 0.020
     - 1.836
     - met
   * - standby_settled (%)
     - 5 or less
     - 21.7
     - 17.9
     - 1.2
     - 32.4
     - 38.6
     - 0.29
     - missed at ss_hot, ff_cold, fs_cold and ss_bcs
   * - wake_wordline (mV)
     - 100 or less
     - 5.5
     - 8.0
     - 8.7
     - 4.9
     - 5.6
     - 11.7
     - met
   * - wake_retention (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - read SNM, both wordlines high, nominal (mV)
     - none for one sample
     - 199.8
     - 193.2
     - 193.4
     - 181.6
     - 233.7
     - 137.3
     - not judged
   * - write margin, nominal (mV)
     - none for one sample
     - 364.5
     - 540.9
     - 356.5
     - 411.6
     - 315.9
     - 599.5
     - not judged
   * - sense-amplifier offset, nominal (mV)
     - none for one sample
     - -0.15
     - 0.05
     - 0.05
     - 2.10
     - -0.24
     - 0.44
     - not judged

The whole macro read all 60 judged bits right at every crossing, and every
timing row of the decoder, timer and precharge holds with room. The least
margins are those of the fast transistors, as at the ff corner: 80.6 ps from
wordline to precharge at ff_wcs and 174.2 ps from the new row to WLEN at
ff_cold, against 80.6 and 182 ps at ff in the CI run. The nominal read SNM
is lowest at ff_wcs, whose conditions are those of the ff corner that sets
the goal read_snm_4sigma, and every other crossing gives over 180 mV. The
least nominal write margin, 315.9 mV at ss_bcs, is again at a locked
corner's conditions. Fast and cold transistors give the largest split when
code 0 fires, 2.8 mV at ff_cold against 0.6 mV at ff, still well under its
10 mV. The nominal amplifier offset is under 0.5 mV except at fs_cold
(2.1 mV). Mismatch was not sampled, so the three goals built on
sigma are not judged here.

The macro holds a single kit passive, the rppd filter resistor of the bias,
and its wire loads are plain capacitors, so the passive corners move only
that filter. The passive crossings ss_bcs and ff_wcs repeat the figures of
the ss and ff corners in CI closely, for example 245.7 against 245.8 ps of
wordline to precharge gap at ss, and 1.836 against 1.84 nA per bit of
leakage at ff.

sense_step_least was missed at every crossing, by 2.3 ps at ss_bcs to 19.7 ps
at ff_cold. As at the locked corners, the short step is the one from code 0
to code 1 (66.0 and 68.4 ps after the dummy row gate at ss_bcs), while codes
1 to 7 step by 31.0 to 36.8 ps at every crossing. The slow transistors give
the shortest step hot and cold alike, which fits the cause that the pending
row already gives, the unit trim load lagging behind its pmos switch near
the SAE threshold. No new row is needed, and the pending row can cite the
crossings.

standby_settled was missed at ss_hot, ff_cold, fs_cold and ss_bcs, with the
standby current still falling by 18 to 39% between the two averaging
windows. The row is set at ff, because the bench preloads vddp and vssa at
the levels that settle at ff, 85 C and 1.32 V (30 and 210 mV). Where the
leakage is 0.02 to 0.10 nA per bit it carries vssa only slowly to its own
level, which still stood at 224 to 354 mV at the end of the run. The leakage
there is 30 to 150 times under its limit, so the drift does not bear on
standby_leakage, and no row is proposed.

The trim case of review finding R4 is run by ``scripts/crossings_trim.py``,
the trim bench of the generated configuration, which calls the search and
read of ``benches/trim.py``. It searches at tt and 25 C (at 1.08 V, as that
bench does), keeps the first passing code plus one step, and reads at that
code at tt and 1.2 V, at 25 C and, with the code forced by ``--at
trim_code=2``, at -40 and 85 C. The trim_search bench runs the search alone
at -40 and 85 C, to show whether the first pass moves.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Wrong bits at codes 0, 1 in the search
     - Code read
     - Wrong bits in the read
     - Read access (ns)
     - Split at SAE, port A and port B (mV)
     - split_balance
   * - 25
     - 4, 0
     - 2
     - 0
     - 1.193
     - 74.3, 99.5
     - 0.747
   * - -40
     - 4, 0
     - 2
     - 0
     - 1.175
     - 89.6, 117.0
     - 0.766
   * - 85
     - 4, 0
     - 2
     - 0
     - 1.217
     - 57.6, 83.3
     - 0.692

The code kept at 25 C reads right at both ends of the temperature range,
and on this die with no mismatch the first pass stays at code 1 at -40 and
85 C, so the guard step survives the temperature. Heat still takes 16.7 mV
(22%) of port A's split at SAE, and cold adds 15.2 mV. This is the split
that the goal split_over_offset_sigma, already pending, holds against six
amplifier sigmas. At 85 C SAE
came 4 to 6 ps later after the clock than at 25 C, while the discharging
data line fell 20 mV below its precharge level 7 to 8 ps later (bit 0). The
SAE path follows the decoder and the wordline, and no part of it copies the
cell, so the rest of the loss is most likely the lower read current of the
hot cell. The 25 C figures repeat those of the CI run of commit f1b6c2c,
and split_balance stays missed at every temperature, as on the pending
list.

The trim bench of the generated configuration was also run in full at two
of the crossings, by ``signoff sim build/crossings/crossings.toml trim
--corner ss_hot`` and ``--corner sf_hot`` on commit ad3f3dc, outside the
make target. Both searches failed code 0 (8 wrong bits at ss_hot, 4 at
sf_hot), passed code 1 and kept code 2, and both reads at code 2 gave no
wrong bit. read_access was 1.941 ns at ss_hot (1.926 ns at ss) and 1.496 ns
at sf_hot, against 5 ns. At ss_hot the split at SAE was 0.6 mV on port A and
-11.6 mV on port B, the same case as port B's -8.3 mV at ss, in which the
split goes on growing while the amplifier decides. split_balance was
missed at both (0.811 at sf_hot, and no meaningful ratio at ss_hot).

Not run at the crossings:

- mismatch samples, since each crossing was run once with nominal devices,
  so read_snm_4sigma, write_margin_4sigma and split_over_offset_sigma are
  judged at the locked corners only;
- the trim search and read at ff_cold, fs_cold, ss_bcs and ff_wcs, at 15
  to 25 CPU minutes each, left out for time;
- the sense_codes bench at 1.32 V, since its rows are set at the 1.08 V of
  the production trim;
- iref_ramp and power, whose rows are set at tt and which are not the
  shortest bench of any block;
- the extracted array, which is not drawn yet.

Port logic in the flow
----------------------

The port logic is placed and routed by the stock OpenROAD-flow-scripts flow
for ihp-sg13g2 (``make flow``, about 1.5 minutes on one core). It is timed at
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5% early and late derate and a 10 ns clock, on propagated clocks.

Go must rise no earlier than 60 ps before the last new row, column,
write-enable and data output has settled, clock tree included, which is the
margin that the wordline_order bench left on the unplaced logic. Written as
a check that the access outputs settle first, it failed by 14 ps at slow,
because the flow could only speed up the access registers. It is now a hold
check on go, which the flow repairs by delaying go. With the kit's delay
cells allowed, the flow did not repair go at all, so they are excluded, and
one sg13g2_buf_1 (0.09 ns at slow) is inserted. That buffer is not in the
macro's netlist, which the benches simulate from the unplaced synthesis, so
the read access in the flow is about 0.09 ns longer than the benches give.

The plan splits 0.5 ns of the output budget to the clock and the register.
At slow that gave -0.30 ns of setup slack (0.32 ns of clock tree, 0.36 ns
from clock to output and 0.12 ns of output buffer), so the outputs are
constrained to 1 ns from the clock pin. With the read access at 1.98 ns at
ss, the access stays inside 5 ns. The routed logic has no violations, 0.151
ns of setup and 0.043 ns of hold slack, and 43.1 ps of slack on the order of
go (``signoff sim`` of the flow bench, 2026-12-23).

Model against the transistors
-----------------------------

The model bench (``make model``) fits the model of the bitline split from
block runs and compares its split at SAE with a whole-macro read of its own at
the first passing code and the kept code. model_agreement asks for 15% or
less at every corner. Each attempt below is a change and its ``signoff sim``
run of the model bench at tt, 1.2 V, on the extracted array.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model split, codes 0 and 1 (mV)
     - Transistor split (mV)
     - split_error_pct
   * - 1: the dummy wordline as the model's wordline
     - 14.97 and 43.85
     - 9.46 and 34.38
     - 58.2
   * - 2: row 15's own driver, the array's load lumped on it (commit af6c6cf)
     - 5.18 and 22.33
     - 9.46 and 34.38
     - 45.3
   * - 3: Inode(t), the charge that lifts the cell's 0 node as the wordline rises
     - 5.10 and 22.47
     - 9.46 and 34.38
     - 46.1

With the dummy wordline the model runs ahead, since the dummy reaches half
supply 60 ps after its gate against 76 ps for row 15. With row 15's own
wordline it trails. The third attempt tested the likely cause named after
the second: a transient of one cell under row 15's wordline, with its lines
held at VDD, shows that the read line gives 0.118 fC beyond the steady read
current while the wordline rises, less than 4 mV on the 31.9 fF of the line,
mux and amplifier input, and with it the split moved by less than 0.2 mV. The term is kept, since it is part of the read, but it
is not the cause. What remains: the block run's SAE comes 2 to 9 ps before the
macro's (105.9 and 135.3 ps after the dummy row gate, against 107.9 to 113.1
and 139.9 to 144.1 ps in the macro), and between codes 0 and 1 the macro's
split grows by 24.9 mV in about 31 ps against the model's 17.4 mV in 29.4 ps,
so the model's line discharges about a quarter slower than the macro's. At the
kept code the split is 0 to 35 mV, and at ss it is below 1 mV (model 0.00 and
0.18 mV against -0.05 and 0.83 mV, 100.1%), where any error of a few tenths of
a millivolt is tens of percent of the figure. model_agreement stays in the
pending list with these three attempts.

After the third attempt the model bench ran at every corner (2026-12-23):
21.1% at ff, 71.6% at sf, 71.9% at fs and 100.1% at ss, beside 46.1% at tt.
Row 15's wordline of the block run reaches half supply within 2 ps of the
macro's at every corner, so the wordline is not the cause. The macro's two
reads at one code fire SAE up to 6 ps apart (at ff 98.8 and 105.1 ps after the
dummy row gate at code 0, against the block run's 94.3 ps), and at ff that
spread alone, at the model's 1.6 mV a ps, is the 7.6 mV by which the model
trails at code 0. At ss code 0 fires SAE 15 ps before row 15's wordline
reaches half supply, and code 1 25 ps after it.

Model against the read path slice
---------------------------------

The model bench now runs in the sign-off at every corner and compares the
model with the read path slice rather than with a whole-macro read. The slice
holds port A's logic, timer, row decoder, delay line and bias, and bit 3's four
columns of the extracted array with their precharge, mux, write driver and
amplifier. Port B's row 15 opens beside every read, and its bitlines are held
by their precharge, so that port A's reads of row 15 are the worst read of the
specification in the state of the model's cell sweep. model_agreement takes
codes 1 to 7 of those reads. The figures below are ``signoff sim`` runs of
the model bench at tt and 1.08 V on the extracted array (2026-12-24).

Port B's wordline first came from a second row decoder on port A's WLEN. The
extra load slowed WLEN, so the dummy row gate fell about 60 ps later against
the delay line's start, and code 0 fired SAE 52 ps after the gate instead of
114 ps. Port B then got a timer of its own, driven from port A's logic. Its
wordline opened about 125 ps ahead of port A's, because the delay line's 6.7 um of
gate on WL_ON, which the timer drives from a single inverter, slows port A's
WLEN by that much. With port B's own delay line on its WL_ON, both wordlines
cross half supply within 2 ps. The bench now fails a read where they are more
than 30 ps apart.

With port B's row open the split at code 1 is 26.2 mV on row 15, against
28.2 mV on row 0 beside port B's open row 15. The model with one lumped CBL of
40.8 fF and a mux lag of 46.9 ps (taken 150 mV below the supply) gave 42.4%:
15.1 against 26.2 mV at code 1 and 162.5 against 178.7 mV at code 7, running
19.6 ps behind with a slope ratio of 1.068 over codes 5 to 7. The state of the
reference read was therefore not the cause. The bitline split ahead of the mux
showed it: the model's was 39.5 against 51.2 mV at code 1. A least-squares fit
of the sink current in the bitline run to both lines' slopes parts the load
into 21.2 fF on the bitline and 21.4 fF behind the mux, most of it the
amplifier's 12 um input pair. In the first tens of ps of a read the bitline
falls at the rate of its own 21 fF, and the dataline charges through the mux
later. The mux lag itself grows from 35 ps 20 mV below the supply to 62 ps
250 mV below it, as the pmos pass gate loses drive with its source.

The model now has two nodes joined by the mux, with the lag against the
bitline's drop (twinport/model.py). On the same run the bitline split agrees
within 1% at every code and the split at the amplifier gates within 7.4%
(24.3 against 26.2 mV at code 1, 172.8 against 178.7 mV at code 7), 6.3 ps
behind with a slope ratio of 0.974. The remaining gap is in the mux, whose lag
is taken on a constant-current ramp. In the CI run of commit 3b722b3 the
model agrees within 7.4% at tt, 9.2% at ss, 7.8% at ff, 5.4% at sf and 10.9%
at fs, at each corner's supply, with slope ratios of 0.97 to 1.11 and time
shifts of -10.2 to 9.1 ps over codes 5 to 7; the datasheet's model table
gives every figure.

Bitlines above the supply after the amplifier's reset
-----------------------------------------------------

In the model bench's slice at tt and 1.08 V, SAE falls at the next rising
clock edge and both datalines of the selected bit rise to 1.41 V, and the
selected bitline pair to 1.34 V, although precharge is on. The StrongARM's
reset lifts its input pair's drains and tail by about a volt, and the 12 um
input pair couples that into the datalines and, through the selected mux, into
the bitlines. The 0.4 um precharge pmos brings the pair back within about 0.6
ns, and the next read starts with both lines 70 to 100 mV above the supply.
Both lines move together, so every read row is met, but they stand up to
0.34 V above the supply for a few hundred ps each access. This is not mended.

Two mends inside the amplifier were tried on branch h-kick, each with
``signoff sim`` of the model bench at 1.08 V and of the sa_offset bench (40
samples), 2026-12-24. The kick is the worst peak above the supply over the
slice's 16 resets, on the dataline and the selected bitline.

.. list-table::
   :header-rows: 1

   * - Corner and amplifier
     - Split at code 1 (mV)
     - Split at code 7 (mV)
     - Kick, dataline and bitline (mV)
     - Offset sigma (mV)
   * - tt, as drawn
     - 26.2
     - 178.7
     - 335 and 256
     -
   * - tt, dataline clamp
     - 24.2
     - 167.7
     - 64 and 47
     -
   * - tt, early reset
     - 26.3
     - 175.5
     - 16 and 16
     -
   * - ss, as drawn
     - 26.5
     - 174.8
     - 315 and 242
     - 3.65
   * - ss, dataline clamp
     - 23.6
     - 161.8
     - 58 and 43
     - 3.70
   * - fs, as drawn
     - 25.1
     - 185.9
     - 338 and 258
     - 4.74
   * - fs, dataline clamp
     - 22.4
     - 172.5
     - 65 and 47
     - 4.94
   * - fs, early reset
     - 25.1
     - 181.1
     - 14 and 14
     -

The dataline clamp is a 3 um pmos on each dataline, on from late in SAE's
high phase until shortly after it falls. Its drain adds about 2 fF to each
dataline and lengthens the mux lag from 37.7 to 42.9 ps at tt, so the split
at SAE falls by 8 to 11%, which split_over_offset_sigma cannot give. The early
reset resets the amplifier's internal nodes about 0.65 ns after SAE rises,
while the lines are still low from the read and before precharge, through
0.5 um pmos and a 12 um nmos in series with the tail. It keeps the split and
the lines within 16 mV of the supply, but the sa_offset bench judges the
outputs 1.5 ns after SAE rises, when the early reset has already set them
high, so it cannot measure that amplifier, and a decision slower than about
0.7 ns at ss (a split within about 1 mV of the offset) is cut short. The same
effect from the timer, with SAE falling about 0.45 ns after it rises, gave
+7 mV on the dataline on the amplifier as drawn, but SAE now also gates the
next wordline. The mend stays open for a change of the timer and the
sa_offset bench together.

Trim on mismatch dies
---------------------

The trim bench was run on five fixed-seed mismatch dies at ss and five at
fs, beside the die without mismatch, at 1.08 V (``signoff sim -j 2
signoff/twinport.toml trim --corner ss --samples 5 --at vdd=1.08``, and the
same at fs, commit b7b7578, 2026-12-24). Every run went through to its read
at the kept code, with none of the stops of section Reference pin at low
current. The wrong bits are those of the search at each code it ran, and of
the read at the kept code.

.. list-table::
   :header-rows: 1

   * - Die
     - First pass
     - Kept code
     - Wrong bits, search
     - Wrong bits, read
     - Split at SAE (mV)
     - split_balance
   * - ss, no mismatch
     - 0
     - 1
     - 0 at code 0
     - 0
     - 22.85
     - 0.956
   * - ss, sample 1
     - 0
     - 1
     - 0 at code 0
     - 0
     - 16.09
     - 0.708
   * - ss, sample 2
     - 0
     - 1
     - 0 at code 0
     - 0
     - 23.08
     - 0.656
   * - ss, sample 3
     - 0
     - 1
     - 0 at code 0
     - 0
     - 13.19
     - 0.822
   * - ss, sample 4
     - 0
     - 1
     - 0 at code 0
     - 0
     - 14.60
     - 0.441
   * - ss, sample 5
     - 0
     - 1
     - 0 at code 0
     - 0
     - 15.78
     - 0.510
   * - fs, no mismatch
     - 0
     - 1
     - 0 at code 0
     - 0
     - 25.04
     - 0.946
   * - fs, sample 1
     - 0
     - 1
     - 0 at code 0
     - 0
     - 17.16
     - 0.824
   * - fs, sample 2
     - 0
     - 1
     - 0 at code 0
     - 0
     - 26.65
     - 0.795
   * - fs, sample 3
     - 0
     - 1
     - 0 at code 0
     - 0
     - 17.47
     - 0.863
   * - fs, sample 4
     - 0
     - 1
     - 0 at code 0
     - 0
     - 14.82
     - 0.403
   * - fs, sample 5
     - 0
     - 1
     - 0 at code 0
     - 0
     - 19.76
     - 0.721

No die failed code 0, so the trim was not seen acting: on these ten dies no
amplifier offset reached the 7 to 8 mV of split that code 0 gives, and
every die kept code 1. The split at SAE at code 1 on the dies ranges from
13.2 to 23.1 mV at ss and from 14.8 to 26.7 mV at fs, against 22.9 and
25.0 mV without mismatch, so mismatch outside the amplifiers moves the kept
split by up to 10 mV. The balance of the four reads of one row falls to
0.40 to 0.86 on the dies. Each port's delay line and bias filter carry their
own mismatch, so the two ports' SAE times can differ, but the runs did not
save the nets that would show it. The row split_balance is judged at tt on
the die without mismatch. A die whose split
at code 1 sits low while no amplifier offset fails code 0 is the case that
the goal split_over_offset_sigma does not see, and it is open with that
goal.

Demo against the function deck
------------------------------

``make demo`` on a fresh clone ran the function bench at tt for 12.5
minutes and then stopped, because the function deck had begun to write the
wordlines, precharge gates and SAE nets beside the pins while the demo's
loader still expected the pins alone. The deck's saved nets and the loaders
of the read-back and the demo now come from one list, and a unit test feeds
the demo's loader the header that the committed function deck writes.

Wordline load of the edge rows
------------------------------

The first drawn array put the VSS rail of the tap rows beside port A's
wordline of the edge rows, so row 15's port B wordline carried 34.0 fF
against 37.0 fF on port A's (array bench, extracted). The rail now sits
where both wordlines of an edge row see it alike, and the array bench
measures both wordlines of row 15, with the row wordline_cap_balance at
0.998.

Time of the CI run
------------------

The CI run of commit 109f79a took 47.2 minutes on 8 cores against the 45
aimed at. The sign-off started the trim at tt, ss and ff beside the five
function runs, and the trim at sf and fs only when a function run ended,
about 14 minutes in, so those two trims (25 to 30 CPU minutes each, half of
it the coupling transient) ended the bench stage at 40.8 minutes. The
leakage run at ff with the footer fault then took 4.9 minutes alone, after
the benches.

Two changes, each with a ``signoff sim`` run at one corner, 2026-12-23:

- The trim bench deals the seven delays of its coupling sweep out to three
  transients run side by side, each with its own power-up. At tt they took
  17.7 CPU minutes against 15 for one transient, and the whole trim at tt
  18 minutes of wall time with the 0.95 V run beside it; every figure of
  the trim at tt is as before (code 1, read_access 1.2424 ns, split 31.19 mV,
  split_balance 0.7113, 0 coupling errors, coupling split 28.26 mV).
- The leakage bench holds its 1 ns step only from 20 ns before the wake to
  the end, through a comb of breakpoints, and takes up to 10 ns in standby.
  At ff it took 1.8 CPU minutes against 3.5, with the same figures (2.235 nA
  a bit, 3.74% drift, 13.47 mV on the wordlines at wake, 0 cells off their
  rail), and with the footer fault applied it ran through and missed
  standby_leakage with 4.10 nA a bit.

With both, the CI run of commit 4217ff9 on a clean clone took 39.8 minutes:
36.8 minutes of benches, 1.6 for the three planted faults of the macro (the
leakage run at ff among them) and about 1.5 for the array. The trim at sf and
fs still started behind the function runs, and its coupling took 16.8 to 21.1
CPU minutes a corner in its three transients.

After the paused ngspice run was shared by the trim search and the model
bench (the trim and model benches at tt gave the same figures as before, by
``signoff sim`` on 2026-12-23), the CI run of commit 49211f2 on a clean clone
took 38.5 minutes: 35.2 minutes of benches and 1.8 for the three planted
faults of the macro.

The CI run of commit 9323d8a on a clean clone took 49.1 minutes and ended
red: the sense_codes bench had not finished within its 8 minutes at tt, ss
and sf. The trim bench then ran its coupling sweep as three transients side
by side, so the sign-off, which counts a bench as one job, ran more ngspice
processes than cores while the short benches ran, and a green run on a quiet
machine had hidden it. Every bench now runs one ngspice process at a time,
the coupling sweep is a bench of its own on a slice of the macro (section
Port B writing beside a port A read), and each bench's minutes are at least
twice its longest time inside a whole CI run. The trim bench's read runs at
the 0.5 ns maximum step of its search, and the iref_ramp bench at
``reltol=3e-4`` (section Reference pin at low current).

The CI run of commit b031b57 on a clean clone with an empty HOME passed in
55.6 minutes on 8 cores, with four trim runs on mismatch dies beside it for
its first 15 minutes. Its bench runs took 19.5 to 23.6 minutes a trim run
(six runs), 18.0 to 19.9 a function run, 11.7 to 12.9 a coupling run, 4.6 to
5.6 a sense_codes run and 9.0 and 7.2 for iref_ramp and power, about 340
minutes in all, so the 35 minutes aimed at are missed: eight cores cannot
end that work within 43 minutes. The function run cannot leave
``reltol=1e-4`` and the 0.2 ns step, and the trim runs cannot leave
``1e-4``, for the reasons in section Reference pin at low current. Every
budget is at least twice the longest run of its bench in that CI run.

The CI run of commit 3b722b3 on a clean clone with an empty HOME passed in
59.5 minutes on 8 cores, with up to two runs of another branch beside it for
most of its length. It is the first with the model bench, whose seven runs
(each corner, and tt and ff at 1.08 V) took 7.3 to 9.0 minutes each in place
of the five sense_codes runs. The bench stage took 55.1 minutes, and its runs
add up to about 410 minutes: 21.6 to 27.7 a trim run, 15.9 to 19.7 a function
run, 11.1 to 12.1 a coupling run, 31 minutes of mismatch samples, and the
rest. The coupling runs started last, after 40 minutes, and set the end.
Every budget is at least twice the longest run of its bench in that CI run.
The CI run of commit 0348eda, with the same benches and nothing beside it,
passed in 54.7 minutes, 50.1 of them benches.

Two benches were then profiled for their time, each with ``signoff sim`` at
one corner at a time on 2026-12-24, on a machine shared with other runs:

- The function bench spends about 72% of its time in the ten cycles before
  the standby, and about 28% of its time points are rejected; the 0.2 ns
  maximum step binds only in the power-up and the standby. At ``reltol=1e-3``
  throughout, it read every bit right but put wordline_precharge_gap 40 ps
  off at ss, because the wordline's tail was taken in 50 to 150 ps steps. The
  deck now holds ``1e-4`` through the power-up, from SLEEP to the first edge
  after the wake, and after each edge for the spans in which the accessed
  wordline shuts and the precharge gate falls (1.0 to 3.5 ns for a read, 5.3
  to 7.3 ns for a write), and ``1e-3`` elsewhere. It does 21% fewer Newton
  iterations at ss, and at ff and sf it took 13.5 and 15.2 CPU minutes
  against 18.3 and 18.6 for the old deck beside it. Every corner kept 0 wrong
  bits of 60, and the least gap moved by 0.2 ps or less (per access by 1.7 ps
  or less).
- The trim bench's read is at its shortest: five judged cycles, each after an
  access of row 0, and one cycle that swaps the two words. Reading row 0 in
  place of the writes before the two reads beside the other port's write
  lowered split_mv by 1.26 mV at ss, and continuing the read from the
  search's end state lowered history_balance by 0.015, so neither was kept.
  ``trtol`` of 10 or 14 on the read saved 12 to 20% but moved single splits
  by up to 1.3 mV, the accuracy for which the bench keeps ``1e-4``.

``make demo`` on a fresh clone of commit 1775673 with an empty HOME printed
every word written and read on both ports, with the collision marked as not
judged.

The flip check of the cell_read bench was first written with ``>`` in an
``if`` of the control language, which reads ``>`` as a redirection of
output; it now compares with ``gt``, and with its bar set to 0 V it stops
the run as a flipped cell should.
