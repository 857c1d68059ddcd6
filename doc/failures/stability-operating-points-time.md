# Stability bench's operating points

The stability bench runs one operating point and then 40 ac analyses, two for each OTA, switch state and mode,
and ngspice solves the operating point again from its initial junction voltages before every ac analysis. With
the phases frozen, those operating points are hard to find. The bench's ngspice log (`signoff sim
signoff/filter.toml stability`, commit d63169e) shows the continuation that each one took:

| Corner | Plain Newton | Dynamic gmin stepping | True gmin stepping | CPU of the run |
|---|---|---|---|---|
| tt | converges in the 20 with phase 2 closed | converges in the 21 with phase 1 closed | not needed | 43 s |
| ss_hot | fails in all 41 | fails in all 41 | converges in all 41 | 128 s |
| ss_cold | fails in all 41 | fails in all 41 | converges in all 41 | 142 s |
| ff_cold | converges in none | converges in 21 | converges in the other 20 | 109 s |

A single operating point at ss_hot took 1673 Newton iterations and 2.3 s in a run of its own, so the 41 of them
take most of the run, and the 40 ac sweeps about 20 s. At tt a phase-1 operating point with its ac sweep took 1.1 s and a
phase-2 one 0.5 s.

Tried, on scratch copies of the bench's deck of commit d63169e, run in plain ngspice:

- `.options itl1=1000`, so that plain Newton could finish. At tt every operating point then converged without
  gmin stepping and the margins were unchanged, but the run took 58 s against 40 s, at about 200 iterations an
  operating point.
- A first run that writes the phase-1 operating point (`wrnodev`) and a second run with every node of it as a
  .nodeset. wrnodev writes 229 nodes and none of the devices' internal nodes, and the 20 phase-1 operating
  points at tt still needed dynamic gmin stepping (41 s against 40 s).
- `.options noopiter gminsteps=0`, which goes straight to source stepping. At ss_hot one operating point took
  280 iterations and the whole deck 67 s, where the bench's own run of the same deck took 114 s, with
  the same margins to the fourth decimal. At tt,
  source stepping failed for the phase-2 operating point, and the run was stopped after 189 s.
- `.options gminsteps=0` alone, which keeps plain Newton first: source stepping failed at tt in phase 2 as well.

None of these is taken, and the bench is unchanged. The cut that would work is to solve each switch state's
operating point once, but ngspice always repeats it before an ac analysis of a nonlinear circuit. A fix would
need either the loop gains of all five OTAs from fewer ac analyses, or an operating point that plain Newton
finds at every corner, which points at whichever nodes are left without a DC path in phase 1 (not found).
