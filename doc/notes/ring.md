# Ring design notes

## A resistive band switch stops the ring

The first bank used two fins a unit for its switches. With code 16 the ring settled at its mid-rail
point (about 0.32 V on every node) and never oscillated, although a single stage had a gain near 17
there. The switch resistance in series with the large bank capacitor loads the node with a loss that,
at the frequency the ring would run, is larger than the stage transconductance can make up. Twelve
fins a unit brought the oscillation back at every code (these were prototype runs outside the
benches).

## The slower mode takes over at the bottom of the window

The stage first had its control footer under both Mn and Mf, as the plan drew it. At vctrl = 0.2 V the
starved pull-down left Mp in charge, and the ring ran in its second mode, in which node k+1 leads
node k by a seventh of a period (through the node k-3 devices alone), even when started in the
intended mode. The ring bench caught it as a node phase of 0.857 of a period instead of 0.571 at
code 0. We moved Mn's source to vss, so Mn is never starved, and the footer now starves Mf alone.
vctrl then sets how much the feed-forward path speeds the edge: at 0.2 V the ring runs at the NSD
ring's speed and at vdd - 0.2 V about 1.5 times faster. Every tuning point now shows the intended
phase, and a run started in the slow mode at code 0 ends in the intended one.

## The bank must span 3:1

With a first bank of a 185 fF fixed part and an 8.7 fF unit (about 2:1 at tt), the slow corner's
code 0 reached only 3.6 GHz and the fast corner's code 31 ran at 5.5 GHz in prototype runs. The corner spread of the ring at equal code is
about 2.9 between ss and ff, because the passive spread of the bank (cscale 1.2 against 0.8) adds to
the spread of the devices. A 9.5 fF unit with an 80 fF fixed part gives about 3:1 at tt, and the band
that the search picks then holds 4.0 GHz with more than 14% margin at all three corners. The step
between bands is up to 7% at the fast end, against the 5% that the plan aimed for, and the margin
rows absorb it.

## The slowest band ran 11% fast at the fast corner

With the 9.5 fF unit, code 31 at the fast corner still ran at 4.43 GHz at mid control (loop and buffer
benches, ff), so the loop had to pull vctrl far below mid to lock, and the band search had no band
near 4.0 GHz there. An 11 fF unit brings code 31 at ff to 4.10 GHz at mid while code 0 at ss stays
at 4.46 GHz (prototype runs of the loaded ring at those two points and at tt code 16, 3.67 GHz).

## Timing window of a tuning point

Each tuning point ran to 5 ns and was timed from 1.5 ns, about 1,450 s of CPU a corner for the ring
bench. From the wrdata files of the clean-clone CI run of commit 47e771d (96 points a corner, read
again in a scratch script), a window ending at 3.5 ns gives every frequency within 1.6e-5 of the
5 ns window, but at ss some of the slowest bands hold only two rising edges there. Each point now
runs to 3.5 ns, and those with fewer than three rising edges after 1.5 ns run again to 5 ns in one
more deck (pllsim/ring.py, sweep). The supply power is now taken over whole cycles, from the first to
the last rising edge. `signoff sim` of the ring bench at ss then gave band_margin_pct 13.606,
band_overlap_pct 36.724, speedup 1.3305 and mode_ok 1, against 13.606, 36.725, 1.3305 and 1 in that
CI run, with 8 of the 32 points at the low control voltage run again, for 1,080 s of CPU against
1,431 s.
