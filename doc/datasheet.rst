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
words, which is the normal case of a line buffer. Reading and writing the
same word in the same cycle is a collision: the read data is undefined, and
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
bench gives, on the extracted array (CI run of commit dc3546c):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Kept code
     - Read access (ns)
   * - ss, -40 C
     - 1.08
     - 1
     - 1.977
   * - sf, -40 C
     - 1.08
     - 1
     - 1.550
   * - fs, 85 C
     - 1.08
     - 1
     - 1.588
   * - tt, 25 C
     - 1.2
     - 1
     - 1.242
   * - ff, 85 C
     - 1.32
     - 1
     - 0.904

The wordline is down before precharge starts by 40.8 ps at ff and more at
the other corners, and the wordline enable follows the new row address by
209 ps or more (same run).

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
binary-weighted MIM loads switched in by the code. Each code adds 20.7 to
24.2 ps at ff, 27.3 to 31.0 ps at tt, sf and fs, and 35.7 to 39.2 ps at ss,
at 1.08 V (sense_codes bench, CI run of commit dc3546c).

The production trim is run at 1.08 V. It steps the code up from 0, runs a
pattern that includes simultaneous same-row access from both ports at each
code, and keeps the first passing code plus one step. A die whose first pass
is at code 7, or that never passes, fails trim. On transistors this is the
trim bench, which runs a short pattern on the worst row and column. On model
dies, ``make production-trim`` runs a march C- on both ports at once.
