# Output buffer design notes

## Pull-up of the last inverter

In the first cut every inverter of the chain had equal n and p fins, and the last one had 40 fins a side. The ring tap (45.3% duty at vdd/2) came out of the self-biased inverter at 50.2%, but clk_out was at 49.1% (tt, 3.9 GHz), because the last pull-up was the weaker device and rose in 20 ps against a 16 ps fall. We made the last stage larger (56 fins down, 68 up) and the three before it 1.3 to 2 times wider, so both edges take about 12.5 ps (20 to 80%) into 50 fF and clk_out sits at 50.2% at tt and within 0.6% of 50% at ss and ff.

## Read-back of the offsets

The bench prints delvtrand of every device back after the alter commands and compares it with the value it drew. The first run failed this check on every device, because ngspice prints six significant digits and the comparison allowed an absolute 1 nV. The comparison is now relative (1e-5), which still catches a wrong device or a value that never arrived.

## Start pattern of the ring taps

ngspice warned "IC on non-existent node - xring.tap_div, ignored" (and the same for tap_out). The ring's start pattern names the two taps inside xring, but they are ports of the ring and exist only at the top level. The other five nodes still start the ring in its intended mode. The buffer bench rewrites the two names to tap_div and tap_out in its own decks. The band search through pllsim.ring still starts with the two taps at zero.

## No band at 4 GHz at ff

At ff the slowest band (code 31) runs at 4.43 GHz at mid control with the buffer and divider on its taps, so the bench's first bound, 5% from 4 GHz, stopped the run. 4 GHz lies inside that band's range, at a lower vctrl. The bench keeps vctrl at mid and the band that pllsim.ring.pick_band returns, prints that band's frequency as f_mid_ghz, and fails only when it is more than 15% from 4 GHz. The ff duty is therefore taken at 4.43 GHz, which is the harder case for the buffer, since a fixed skew in picoseconds is a larger share of the shorter period.

## Simulation cost

The 30 mismatch seeds run at a 2 ps step instead of 1 ps, which is still about 120 steps a cycle at the picked bands (3.94 to 4.10 GHz). The run without mismatch (seed 0) keeps 1 ps. At 2 ps the duty of every seed moved by at most 0.017 point and its frequency by at most 0.018%, but its buffer power fell by up to 2.4% (seed 19 at ff, 1.1% at tt). The printed power comes from seed 0, so that run keeps the finer step, and the nominal duty and power read exactly as before. The four decks of seeds now run side by side through pllsim.pool, which starts a further deck only on an idle core. That shortens the wall time, not the CPU. The band search is unchanged.

We hold the duty figures within 0.1 point of the baseline, and picked_code, f_mid_ghz, mismatch_devices, duty_nominal_pct and power_mw exactly. The baseline is the CI run of commit f3bc08d, and the new figures are from `signoff sim signoff/pll.toml buffer` at each corner on commit 8b26582, both on the schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| picked_code | 14 | 14 | 2 | 2 | 31 | 31 |
| f_mid_ghz | 3.94464 | 3.94464 | 4.04548 | 4.04548 | 4.09929 | 4.09929 |
| duty_nominal_pct | 50.0727 | 50.0727 | 50.4645 | 50.4645 | 50.3301 | 50.3301 |
| duty_min_pct | 48.9967 | 48.9888 | 49.0175 | 49.0158 | 49.1732 | 49.1615 |
| duty_max_pct | 51.3004 | 51.2941 | 51.543 | 51.5417 | 51.4422 | 51.429 |
| power_mw | 0.142414 | 0.142414 | 0.130208 | 0.130208 | 0.170545 | 0.170545 |
| cpu_s | 230.1 | 137.1 | 230.0 | 135.0 | 237.9 | 149.7 |

Both runs shared the 8 cores with other benches at a load average of 14 to 27, so we compare CPU seconds. The bench took 698 s of CPU over the three corners before and 422 s after, 40% less.

## Shorter seed runs

Three changes cut the bench's CPU again. Every figure is from the schematic.

- The seeds run at 2.5 ps and are timed from 1.5 ns to 3.5 ns. The bias node is still drifting there
  (from 0.350 V at 1 ns to 0.342 V at 4 ns for seed 8 at tt, in a scratch run), so the window cannot move much earlier.
  Read again from the wrdata files of the runs below (before), the 30 seeds' duty moved by up to
  0.008 point at tt, 0.036 at ss and 0.006 at ff between the windows of 2 ns to 4 ns and 1.5 ns to
  3.5 ns, and by 0.14 point at ss for 1 ns to 3 ns. The run without mismatch keeps 1 ps and the
  window of 2 ns to 4 ns, because it gives the printed duty and power.
- The decks keep the divider's first two stages and leave out the last two, which are two flip-flops
  away from the ring and cost a quarter of each run. In eight seeds at tt, at 2 ps over the full
  4 ns, no duty moved by more than 0.0002 point. The run without mismatch, whose timing is unchanged,
  shows the same: its duty moved by 7e-6 point at tt and its power by 1.5e-7.
- The band search probes the same codes, but every probe after the first takes its step and window
  from a period estimated from the nearest code probed so far, on the ring's bank line
  (pllsim.ring.pick_band with timed). f_mid_ghz now carries the ring bench's timing and reads within
  0.03% of the 1 ps probe.

We hold duty_min_pct and duty_max_pct within 0.1 point of the baseline (every seed's duty within 0.05
point), f_mid_ghz within 0.05%, duty_nominal_pct within 0.001 point, power_mw within 0.01%, and
picked_code and mismatch_devices exactly. The baseline runs are `signoff sim signoff/pll.toml buffer
--corner C` on commit 56fdbf4, whose benches are those of 8cf283f and whose figures match README's.
The new runs are the same command on commit 5a457b3.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| picked_code | 14 | 14 | 2 | 2 | 31 | 31 |
| f_mid_ghz | 3.94464 | 3.94391 | 4.04548 | 4.04477 | 4.09929 | 4.09872 |
| duty_nominal_pct | 50.0727 | 50.0727 | 50.4645 | 50.4645 | 50.3301 | 50.3301 |
| duty_min_pct | 48.9888 | 48.9893 | 49.0158 | 49.0373 | 49.1615 | 49.1516 |
| duty_max_pct | 51.2941 | 51.3037 | 51.5417 | 51.5661 | 51.429 | 51.4211 |
| power_mw | 0.142414 | 0.142414 | 0.130208 | 0.130208 | 0.170545 | 0.170545 |
| cpu_s | 139.7 | 69.4 | 134.8 | 73.6 | 144.1 | 78.0 |

The largest change of one seed's duty was 0.010 point at tt, 0.036 at ss and 0.018 at ff. In the
clean-clone CI run of 8cf283f the bench took 135, 133 and 147 s of CPU. The runs here shared the 8
cores with other benches at a load average of 12 to 16, so we compare CPU seconds. Against the CI run
the bench now takes 49%, 45% and 47% less CPU at tt, ss and ff, and against the runs above 50%,
45% and 46% less. The doubled wire loads, the crossings and a full sign-off run were not run with these
changes.
