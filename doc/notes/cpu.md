# CPU time of the sign-off

A machine of this project may have only two cores, and CI has 120 minutes on it. The sign-off was
timed in clean-clone runs of `.ci/run`, each with an empty HOME and nothing else running on the
machine (8 cores, AMD EPYC, one thread a core): under `taskset -c 0,1` and on all cores. signoff runs
as many bench-corners side by side as its CPU mask holds cores, and the loop, offset, model and buffer
benches start further runs only while fewer ngspice processes than those cores run (pllsim/pool.py,
which counts the cores of the mask). The unit tests run one pytest worker a core of the mask. The two
runs of each commit gave the same figure for every row to the last printed digit.

## Whole runs

| Run | Commit | `.ci/run` (s) | Spec check (s) | Faults (s) | Tests and build (s) |
|---|---|---|---|---|---|
| 2 cores, first | 56fdbf4 | 7,070 | 5,976 | 975 | about 120 |
| 2 cores | 0bbd138 | 5,545 | 5,219 | 170 | 156 |
| 2 cores | b2eb63a | 3,977 | 3,728 | 97 | 152 |
| 2 cores, with make yield and the cp seeds' start | 898b33e | 4,148 | 3,912 | 101 | 135 |
| 2 cores, with the ring divider bench and the divider's clock buffer | f4b1295 | 4,559 | 4,314 | 108 | 137 |
| 8 cores, first | 8cf283f | 2,962 | 2,008 | 816 | about 140 |
| 8 cores | 0bbd138 | 1,760 | 1,584 | 115 | 61 |
| 8 cores | b2eb63a | 1,245 | 1,101 | 84 | 60 |
| 8 cores, with the ring divider bench and the divider's clock buffer | 38fe7bc | 1,685 | 1,548 | 68 | about 70 |

The first two-core run was made in an earlier session while other simulations ran on four of the
other cores.

The two-core run of b2eb63a takes 66 minutes, 14 inside the 80 that leave the modes
about 25. Its spec check holds about 7,400 s of benches' CPU, the loop bench 39% of it, and on 2 cores
it lasts about half that sum, since both cores are busy throughout. The critical path on 8 cores is
the loop bench at ff (989 s of wall). b2eb63a and 0bbd138 differ in the loop bench and the pump
sweeps alone, whose decks now merge identical parallel transistors into one instance with m=N
(doc/notes/loop.md, Parallel transistors merged). Its figures moved within the tolerances that
doc/notes/loop.md and doc/notes/model.md state (the largest, lock_phase_ps at tt, by +0.014 ps), and
every other bench's figures are the same to the last digit.

The run of 898b33e, which adds `make yield` and starts the cp bench's seeds from the
point of their own direction (doc/notes/charge_pump.md), gave the same figures as b2eb63a but for
pump_current_spread and pump_ratio_spread at ff (8.77261% and 7.19277%, from 8.77253% and
7.19272%). The bench-corners of over 100 s of CPU read 3% less to 14% more than in the run of
b2eb63a, the shorter ones moved more either way, the cp bench read 39% less, and the run took 69
minutes. Its bench table was not written down, so the one below stops at b2eb63a.

The run of f4b1295 takes 76 minutes on two cores. Against 898b33e it adds the ring divider bench
(615 s of CPU over its four runs), a flow bench that grew with the filter resistor trim (982 s of CPU
against 656 s in the run of b2eb63a) and a second model run in the loop bench's model step. The run of
38fe7bc on eight cores differs from it only in that model step, and its critical path is again the
loop bench at ff (1,045 s of wall). Every row's figure of the two runs is the same to the last printed
digit, except model_agreement, which the second model run moved.

## By bench

The table gives the CPU seconds that each bench printed for its own processes (total_cpu_s where it
prints one, which the loop bench and the model bench at tt do, and cpu_s otherwise) and the wall seconds
of each bench-corner from the first and last writes in its run folder. The first column is the 8-core
clean-clone run of 8cf283f, whose benches are those of 56fdbf4. Every change holds its bench's printed
figures to a tolerance that the bench's note states, with the figures before and after
(doc/notes/loop.md, charge_pump.md, model.md, noise.md, ring.md, out_buffer.md and flow.md). No row,
seed, code, band, skew or corner was removed.

| Bench | CPU 8cf283f, 8 cores (s) | CPU 0bbd138, 2 cores (s) | CPU b2eb63a, 2 cores (s) | Wall b2eb63a, 2 cores (s) | CPU b2eb63a, 8 cores (s) | Wall b2eb63a, 8 cores (s) | What changed |
|---|---|---|---|---|---|---|---|
| loop, tt / ss / ff | 2,179 / 2,826 / 2,089 | 1,936 / 1,930 / 1,997 | 984 / 961 / 924 | 797 / 994 / 921 | 906 / 911 / 963 | 658 / 561 / 989 | 0bbd138: the settling run's windows reach 400 ps after each rising edge, so it runs through on trap at ss; shorter model-run fits; the band search reads at 2 ps. b2eb63a: every deck merges identical parallel transistors (598 transistors to 215 in the settling deck), 52 to 56% less CPU |
| offset | 942 / 870 / 1,079 | 569 / 506 / 665 | 590 / 512 / 691 | 423 / 359 / 555 | 692 / 652 / 891 | 586 / 559 / 561 | 0bbd138: each run starts from its own solved operating point, one warm-up cycle, four saved signals. b2eb63a: none (the bench keeps the cells as drawn, for its seeds) |
| model | 673 / 301 / 233 | 434 / 271 / 220 | 443 / 273 / 217 | 460 / 259 / 247 | 422 / 263 / 190 | 519 / 286 / 204 | 0bbd138: at tt one ring noise run a bias point and shorter pump decks. b2eb63a: the pump sweep merges parallel transistors (37 s to 5 s) |
| ring | 214 / 167 / 249 | 101 / 103 / 101 | 95 / 97 / 121 | 95 / 97 / 122 | 97 / 100 / 98 | 104 / 109 / 107 | 0bbd138: points settle over 2 estimated periods and are timed over 4 |
| buffer | 135 / 133 / 147 | 75 / 79 / 76 | 88 / 78 / 80 | 178 / 112 / 104 | 73 / 74 / 87 | 67 / 65 / 127 | 0bbd138: seeds at 2.5 ps, timed from 1.5 to 3.5 ns, shorter decks |
| lock_window; bias; preset; cp; divider | 62 / 64 / 61; 8; 3; 62 / 37 / 59; 19 / 53 / 33 | 50 / 47 / 57; 7; 2 to 3; 45 / 28 / 48; 22 / 55 / 29 | 51 / 49 / 57; 7; 2 to 3; 47 / 30 / 48; 22 / 55 / 38 | 71 / 68 / 78; 7; 5; 59 / 30 / 67; 22 / 55 / 38 | 77 / 68 / 73; 7; 2; 52 / 34 / 68; 22 / 60 / 32 | 89 / 85 / 89; 7 to 9; 3 to 4; 61 / 39 / 82; 30 / 99 / 42 | none |
| pump_fit | | 56 / 50 / 50 | 26 / 28 / 27 | 23 / 45 / 30 | 31 / 28 / 28 | 35 / 38 / 36 | 0bbd138: new, the model's pump and PFD fits alone for the pump fault. b2eb63a: its pump sweep merges parallel transistors |
| flow (once) | 722 | 653 | 656 | 985 | 723 | 897 | none |
| synth_timing (once) | | 17 | 18 | 35 | 20 | 29 | 0bbd138: new, for the constraint fault's rows |
| logic (once) | none printed | none printed | none printed | 78 | none printed | 125 | none |
| faults: ring, pump, constraint | 23, 1,230 (model), 810 (flow) | 22, 206 (pump_fit), 16 | 23, 84, 17 | | 25, 94, 19 | | 0bbd138: each fault aimed at the shortest bench that holds a row it must fail |
