Lakeside-Twinport datasheet
===========================

Lakeside-Twinport is a 64-word by 4-bit two-port SRAM hard macro on IHP
SG13G2. Both ports read and write (2RW), each on its own clock at up to
100 MHz, from 1.08 to 1.32 V and -40 to 85 C. It is made for the line buffer
of an image-sensor readout, where one port writes the incoming pixel row
while the other reads the previous one. The array holds 16 x 16 symmetric
10T cells, each with one pass gate and one pull-down half for each of the
four bitlines BL-A, BLB-A, BL-B and BLB-B, so the two ports have equal read
paths. The drawn array measures 3,809 um2.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLKA, CLKB
     - in
     - port clock, rising edge active
   * - CEA, CEB
     - in
     - access enable, registered
   * - WEA, WEB
     - in
     - 1 writes, 0 reads, registered
   * - ADDRA[5:0], ADDRB[5:0]
     - in
     - row on [5:2], word on [1:0], registered
   * - DA[3:0], DB[3:0]
     - in
     - write data, registered
   * - QA[3:0], QB[3:0]
     - out
     - read data, held until the next read of the port
   * - TRIM[2:0]
     - in
     - sense delay code, static
   * - IREF
     - in
     - 10 uA reference current into the pin
   * - SLEEP
     - in
     - standby with retention, asynchronous
   * - RST_N
     - in
     - reset of the port logic, asynchronous, active low
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Bit k of word w lies in column 4k + w, so the four bits of a word are spread
over the row and a write on one port always sits beside columns that the
other port may be reading.

Operation
---------

Each port registers CEx, WEx, ADDRx and Dx on the rising edge of CLKx. A
low CEx makes the cycle idle. The timer releases precharge and raises the
wordline of the addressed row. On a read, the sense delay line starts from
the gate of a dummy row beside the wordline drivers, and SAE fires after the
trimmed delay or at the falling clock edge, whichever comes first. SAE is a
latch that fires once a read. The StrongARM amplifiers resolve the four
selected bit pairs, SAE closes the wordline, and QX is driven from the output
latch. On a write, the write drivers pull the selected bitlines through the
column mux while the wordline is high. Precharge starts once the wordline is
down and holds every bitline at VDD until the next rising edge. QX holds the
last word read through write and idle cycles.

The two ports may access the same row in the same cycle with different
words, which is the normal case of a line buffer. A read on one port and a
write of the same word on the other port collide when their rising clock
edges are less than one clock period apart: the read data is undefined, and
no other word changes.

Read on port A (port B is the same on its own pins)::

    CLKA    __|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|____
    CEA     ==X  1      X=========X  1      X====
    WEA     ==X  0      X=========X  0      X====
    ADDRA   ==X  A0     X=========X  A1     X====
    WL      ____|‾‾‾|_______________|‾‾‾|________
    SAE     ________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___|‾‾‾‾‾‾‾‾
    QA      ==========X  D(A0)            X  D(A1)
              <-tacc->

Write on port A::

    CLKA    __|‾‾‾‾‾‾‾‾‾|_________
    CEA     ==X  1      X=========
    WEA     ==X  1      X=========
    ADDRA   ==X  A0     X=========
    DA      ==X  D      X=========
    WL      ____|‾‾‾‾|____________
    QA      ======================  (held)

Inputs are registered on the rising edge. Every bench changes them at the
falling edge, so a setup and hold of half a period were simulated, and the
port logic's flow times its inputs at 5 ns.

Timing
------

Read access (tacc) is the time from the rising clock to valid QX after
trim, with the other port writing another word of the same row. The trim
bench gives, on the extracted array (CI run of commit 3b722b3):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Kept code
     - Read access (ns)
   * - ss, -40 C
     - 1.08
     - 1
     - 2.334
   * - sf, -40 C
     - 1.08
     - 1
     - 1.866
   * - fs, 85 C
     - 1.08
     - 1
     - 1.982
   * - tt, 25 C
     - 1.2
     - 1
     - 1.541
   * - ff, 85 C
     - 1.32
     - 1
     - 1.160

The wordline is down before precharge starts by 66.8 ps at ff and more at
the other corners (function bench), and the wordline enable follows the new
row address by 451 ps or more (wordline_order bench, same run).

Sleep and wake
--------------

SLEEP high with both clocks stopped and IREF removed puts the macro in
standby. A stacked PMOS header switches off VDDP, the supply of the
periphery and the port logic, the footer of the array opens and a clamp
holds the array's ground near 0.25 V, and NMOS clamps hold every wordline
low. The bitlines stay at VDD and the array keeps its data. After SLEEP
falls, the port logic is held in reset until VDDP has settled, and no clock
edge may come within 50 ns (t_wake). Standby current is I(VDD) plus I(IREF).

Trim
----

TRIM[2:0] sets the sense delay of both ports, code 0 the shortest and code 7
the longest. The delay line is a current-starved ramp biased from IREF, with
binary-weighted MIM loads switched in by the code. Each code adds 22.6 to
23.2 ps at ff, 28.6 to 30.7 ps at tt, sf and fs, and 35.4 to 38.7 ps at ss,
at 1.08 V, and code 0 fires with 6.7 to 8.9 mV at the amplifier gates
(read path slice of the model bench, CI run of commit 3b722b3).

The production trim is run at 1.08 V. It steps the code up from 0, runs a
pattern that includes simultaneous same-row access from both ports at each
code, and keeps the first passing code plus one step. A die whose first pass
is at code 7, or that never passes, fails trim. On transistors this is the
trim bench, which runs a short pattern on the worst row and column.

On model dies, ``make production-trim`` runs a march C- on both ports at
once on 1000 dies a corner (seed 1). Every die reads with the split that the
read model gives at SAE from its parameters at the corner and 1.08 V, and
draws its own offsets for its eight amplifiers from a Gaussian with the sigma
of the corner's 40 sa_offset samples. The sa_offset samples run at the
corner's own supply, so the sigma at tt is taken at 1.2 V and at ff at
1.32 V. The table and the histogram are generated by ``make datasheet-trim``
and ``make datasheet-plots`` from the runs of a sign-off run, here the CI
run of commit 3b722b3.

.. include:: datasheet_trim.rst

.. image:: datasheet_histogram.png
   :alt: kept trim code of 1000 model dies at every corner, 1.08 V

On transistors, the trim bench ran at 1.08 V on five fixed-seed mismatch
dies and the die without mismatch at ss, and the same at fs (``signoff sim -j
2 signoff/twinport.toml trim --corner ss --samples 5 --at vdd=1.08`` and
``--corner fs``, 2026-12-24). All twelve dies passed at code 0 and kept
code 1, with 0 wrong bits. The lowest bitline split at SAE at the kept code
was 13.2 to 23.1 mV at ss and 14.8 to 26.7 mV at fs on the mismatch dies,
and 22.9 and 25.0 mV without mismatch.

The model dies keep later codes. At ss, 533 of 1000 keep code 1 and 467 keep
code 2, one step (37 ps) later than every transistor die, and at fs 196 keep
code 1 and 804 code 2; all pass (model bench and sa_offset samples of the CI
run of commit 3b722b3, sigma 3.65 mV at ss and 4.74 mV at fs). A model die
passes code 0 only when all eight amplifiers beat the split at SAE in both
directions. The model gives 6.43 mV there at ss and 6.22 mV at fs, so a die
passes with a probability of 0.52 and 0.19, and all five mismatch dies would
pass with 0.04 and 0.0002. Two things make the model pessimistic. Its split
at code 0 is about 1.2 mV below the slice's (7.69 mV at ss, 7.44 mV at fs),
and with the slice's split all five dies would still pass only with 0.24 at
ss and 0.007 at fs. The larger part is therefore the offset itself: the
sa_offset sigma is the static split at which the amplifier turns, while the
StrongARM stays on its bitlines as it decides and also resolves the split
that forms after SAE, which grows by about 0.5 mV a ps between codes 0 and 1.
A model of that integration is not built, so the model's histogram is an
upper bound on the codes that real dies keep.

Model
-----

The read model (``twinport/model.py``) follows the discharging bitline and
the amplifier gate behind the column mux as two nodes joined by the mux::

    C_BL dV_BL/dt = -(Iread(V_BL, V_WL(t)) + Inode(t)) - C_DL dV_DL/dt

    dV_DL/dt = (V_BL - V_DL) / tau_mux(VDD - V_BL)

Iread is the read current of one cell with both wordlines at V_WL, Inode the
charge that lifts the cell's 0 node as the wordline rises, C_BL the bitline
on its own side of the mux and C_DL the dataline with the amplifier input.
The split at SAE is taken at t_SAE(code), and one read fails with probability
P = Phi(-dV(t_SAE) / sigma_os), with sigma_os the amplifier's offset sigma.
Every parameter comes from a block run at the same corner and supply: Iread
from a DC sweep of one cell with both wordlines high, C_BL, C_DL and the mux
lag from a current sink on the extracted column behind its precharge, mux and
amplifier, Inode from one cell under the wordline, t_SAE and the wordline
from the read path slice, and sigma_os from 40 samples of the sa_offset
bench.

The model bench runs in the sign-off at every corner. It compares the model
with port A's reads of row 15 in the read path slice (bit 3 of the extracted
array in full, port B's row 15 open with its bitlines precharged) at codes 1
to 7, and model_agreement is the worst relative error over those codes.
The table is from the CI run of commit 3b722b3; the slope ratio and time
shift are the model's against the slice's over codes 5 to 7, and a positive
shift means that the model runs behind.

.. include:: datasheet_model.rst

The lumped model of earlier versions, with the whole load on the bitline and
one mux lag, ran about 20 ps behind the slice at tt. About half of the load
sits behind the mux, in the amplifier's input pair, so early in a read the
bitline falls at the rate of its own side alone (design notes, Model against
the read path slice).

The read failure probability of the model at 1.08 V, with each corner's
sa_offset sigma:

.. image:: datasheet_failure.png
   :alt: read failure probability against trim code at 1.08 V at every corner, model

Characterisation
----------------

Every row of the sign-off, with its worst figure over the corners that it
names, the margin to its limit and where its figure comes from. The whole
macro runs as transistors, with the drawn array's extraction in place of its
schematic and the other blocks as schematics with estimated wire loads.

.. include:: datasheet_rows.rst

The rows that are missed stay on the list of open items (``signoff/pending``)
with their figures and causes, and the design notes give the attempts made
on each. One is left: the goal split_over_offset_sigma is missed at sf and fs
(5.92 and 5.28 against 6, trim and sa_offset benches in the CI run of commit
3b722b3). A die with no amplifier offset reads right at code 0 at every
corner, so the trim keeps code 1, and the trim steps at sf and fs are about
30 ps where ss needs nearly the 40 ps of sense_step_most.

The split at the amplifier gates of the model bench's reads of row 15 with
port B's row 15 open, on the extracted array slice and from the model, at tt
and ss and 1.08 V, with SAE marked at every code:

.. image:: datasheet_split.png
   :alt: split at the amplifier gates against time after the dummy row gate, slice and model, tt and ss, 1.08 V

The read butterfly of the schematic cell with both wordlines high, from the
snm bench at tt. The sign-off runs only mismatch samples there, so the plot
shows the sample of median read SNM, which its title names:

.. image:: datasheet_butterfly.png
   :alt: read butterfly of one cell with both wordlines high, tt, median sample

.. image:: twinport_array_layout.png
   :alt: layout of the 16 x 16 array
