# Design notes

Each entry is a failure met while building waldmx: what failed, its cause and its fix.

## Measurements

**Eye search window.** A lag off by one bit made the eye measurement report that the eye does not
close. The real eye sat one UI away, at the edge of the searched phase range (-0.5 to 1.5 UI). The
search now spans -1 to 2 UI, so height and width stay correct and only the reported phase moves.

## Sizing tables

**Latch regeneration with heavy loads.** The regeneration measurement of a 4-fin cross pair with 4
fins of PMOS triode load failed to find its crossing. With that load the loop gain is below one, so a
kick decays instead of growing. The table covers 1 to 3 load fins per 4 pair fins, which is also the
useful range for the latch.

**Shared clock driver in the latch bench.** The first latch delay bench drove three latches from one
4-fin clock inverter, a fanout of 6, and reported 9.2 ps clock-to-q instead of 8.4 ps. The slow edge
was the bench's. Each latch now has its own clock drivers at a fanout of 2.

**Measure on an expression.** `.meas ... when v(qb)-v(q)=...` failed with "no such vector", because
ngspice's measure takes no expression there. The difference is defined with `let` first.
