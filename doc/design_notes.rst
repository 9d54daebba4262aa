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
port B wrote it, and counted the new data as 4 errors. The pattern now finds
collisions itself (a read of the word that the other port writes in the same
cycle) and leaves their Q unjudged. The legal case that the collision had
displaced, a read beside the other port's write to another word of the same
row, is back in the pattern, and row 9 is read back after the collision and
after a standby.

Initial condition on a port name
--------------------------------

An ``.ic`` on ``xmacro.iref`` made ngspice warn that the node does not exist,
and signoff voids a run on such a warning. A port of an instance is named by
the net outside it, so the reference pin is preloaded as ``iref``.
