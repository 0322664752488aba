# iliq-meas

iliq-meas reads one ngspice wrdata file and prints the timing figures of the ILIQ benches. The file must be written with `set wr_singlescale` and `set wr_vecnames`, so its first line holds the column names (time first) and every later line holds one number a column. The tool is built as build/meas/iliq-meas by `make -C meas`, and `make -C meas test` runs the short tests under build/meas/.

## Edges

Every figure except the runt count is taken from rising crossings of a level V. A rising crossing lies between two samples where the first is below V and the second is at or above V, and its time is found by linear interpolation between them. Falling crossings are never used, so duty-cycle error does not enter the phase or period figures. `--from T` drops crossings before T (in seconds), and `--to T` drops those after T.

A column can be named in full (`v(xdut.p0)`) or by its last part (`p0`) when no other column ends the same way. Names are not case sensitive. Names with parentheses must be quoted in the shell.

## Full-swing edges

`runts` and `quadrature` first check that every column they read keeps running over the window, which starts at `--from` (or the first row) and ends at the last row. A full-swing rising edge is a rising crossing of VH after the column has been below VL since the previous full-swing rising edge, and its time is that of the VH crossing. The gap from the start of the window to the first such edge, the gap between each two successive ones, and the gap from the last one to the end of the window must all be at most 1/`--min-freq`. Otherwise the command fails, so a flat column or a clock that stops inside the window gives no figure.

`--min-freq` should lie below the lowest clock frequency the run can reach. Set above half the clock frequency, it also catches one swallowed edge, but then a runt that takes the place of an edge fails the command instead of adding to the count.

## Commands

| Command | Options | Figures |
|---|---|---|
| `runts` | `--low VL --high VH --min-freq HZ [--from T]` | runt_pulses |
| `freq` | `--column NAME --level V [--from T] [--to T]` | freq_ghz |
| `period-jitter` | `--column NAME --level V [--from T] [--to T]` | period_jitter_pp_ps, period_mean_ps |
| `period-jitter` over phases | `--columns A,B,... --level V [--from T] [--to T]` | period_jitter_pp_ps, period_mean_ps, period_jitter_worst_column |
| `quadrature` | `--columns A,B,C,D --level V --low VL --high VH --min-freq HZ [--from T]` | quadrature_deg |
| `spur` | `--column NAME --level V --fref HZ [--from T] [--to T]` | ref_spur_dbc |
| `power` | `--column NAME --vdd V --from T --to T` | power_mw |
| `lock` | `--ref NAME --fb NAME --clk NAME --ratio N --level V [--from T]` | lock_error_ps, count_error, correction_sign, phase_error_first_ps, settle_cycles |
| `lock` with a deadline | `--ref NAME --fb NAME --clk NAME --ratio N --level V --hold-by K [--from T]` | comparisons, phase_error_first_ps, correction_sign, hold_comparison, lock_error_ps, count_error, lock_slope_ps_per_cycle, hold_missed |
| `step-compare` | `--ref NAME --fb NAME --level V --model FILE [--from T]` | step_error_pct, step_worst_comparison, step_ps, step_comparisons |
| `bbpd-sweep` | `--ref NAME --fb NAME --late NAME --supply NAME --level V --vdd V --phases LIST` | late_Pps, pin_phase_Pps, wrong_signs, clk_to_late_ps, skew_ps, bbpd_power_uw |
| `bbpd-flip` | `--ref NAME --fb NAME --late NAME --level V --phases LIST --preset PS` | flip_low_ps, flip_high_ps, flip_ps |
| `bbpd-offset` | `--after-early PS --after-late PS` | offset_ps, hysteresis_ps |
| `dither-mean` | `--column NAME --lsb I --windows LIST` | dither_error_K_lsb, dither_mean_error_lsb |

Each figure is printed on stdout as `name = number`, and nothing else goes to stdout.

## Figures

| Figure | Definition |
|---|---|
| runt_pulses | Pulses, summed over every column except time, that cross one threshold and return across it without reaching the other. A high runt rises to VL or above and falls back below VL without reaching VH, and a low runt is the mirror image. |
| freq_ghz | Rising crossings less one, divided by the time from the first to the last. |
| period_jitter_pp_ps | Longest minus shortest period between successive rising crossings. With `--columns`, the largest of that figure over the columns. |
| period_mean_ps | Mean of those periods, of the column that gives period_jitter_pp_ps. |
| period_jitter_worst_column | Position in `--columns`, from 0, of the column that gives period_jitter_pp_ps, the first one if several tie. |
| quadrature_deg | Worst absolute deviation from 90° of the steps A to B, B to C, C to D and D to A. The phase of B, C and D is the delay of their first rising crossing in each cycle of A, divided by the length of that cycle, averaged over the cycles of A in the window. |
| ref_spur_dbc | Reference spur of the clock from its edge times, 20·log10(β/2), where β is the phase modulation at fref in radians. |
| lock_error_ps | Largest \|e\| over the last ten fb/ref comparisons. |
| count_error | \|C − 10·N\|, where C is the number of rising crossings of clk between the ref edges that bound the last ten reference cycles. |
| correction_sign | 1 when the first correction moved e toward zero, as set out under Lock, else 0. |
| phase_error_first_ps | e at the first comparison. |
| settle_cycles | Number of comparisons before the final run in which \|e\| stays under 10 ps. |
| hold_comparison | With `--hold-by K`, the comparison k (from 1) that ends the first ten comparisons under 10 ps whose ten reference cycles, ending at k's ref edge, hold exactly 10·N clk crossings, if k is at most K. |
| lock_error_ps, count_error with `--hold-by` | Worst \|e\| over the ten comparisons after hold_comparison, and the count over their ten reference cycles. Without a hold by K, the worst over every comparison, and the count over the last ten. |
| lock_slope_ps_per_cycle | Least-squares slope of e against k over the same ten comparisons. |
| hold_missed | 1 when no hold came by comparison K, which a message on stderr states, else 0. |
| step_error_pct | Largest \|m_k − e_k\| over the transistors' comparisons, as a percentage of \|e_1\| (the step), where e_k are the comparisons of the file and m_k the numbers of the model file. |
| step_worst_comparison | k − 1 of the comparison that gives step_error_pct, the first one if several tie. |
| step_ps | \|e_1\|. |
| step_comparisons | Number of transistor comparisons judged. |
| late_Pps | Decision at the point of phase P, 1 for late and 0 for early. |
| pin_phase_Pps | Pin phase of that point. |
| wrong_signs | Points more than 5 ps from zero whose decision is not late for a positive phase and early for a negative one. |
| clk_to_late_ps | Mean delay from fb to late over the points whose decision differs from that of the point before. |
| skew_ps | Mean of the phase less the pin phase over the points. |
| power_mw | VDD times the mean of the column over [`--from`, `--to`], integrated by the trapezoidal rule with the window's ends interpolated. |
| bbpd_power_uw | VDD times the mean of the supply column over the whole file, integrated by the trapezoidal rule. |
| flip_low_ps | Highest probe phase that reads early. |
| flip_high_ps | Lowest probe phase that reads late. |
| flip_ps | Mean of flip_low_ps and flip_high_ps. |
| offset_ps | Mean of the thresholds after an early and after a late preset. |
| hysteresis_ps | Threshold after an early preset less the threshold after a late preset. |
| dither_error_K_lsb | Mean of the column over toggle K's window less the mean of its two hold means, divided by `--lsb`. |
| dither_mean_error_lsb | Largest \|dither_error_K_lsb\| over the toggles. |

## Spur

The window starts at the first edge and spans the largest whole number of reference periods that the edges cover. A straight line is fitted by least squares to the edge times against edge number, and the residual of each edge, scaled by 2π over the fitted period, is its excess phase. β is twice the magnitude of the mean of the excess phase times e^(-j2π·fref·t) over the edges in the window (a rectangular window). The line fit takes part of a tone out of the residual, so the figure reads low by about 0.6/M² in amplitude for M reference periods (0.05 dB at M = 10). A window of at least 10 reference periods should be used.

## Supply power

`power` reads the current drawn by the block, positive into it. The current of an ngspice supply source is negative when it delivers, so a bench must negate it (or measure it through a zero-volt source placed the other way). A mean that is not positive fails, which also catches a sign slip.

## Interpolation floor

Crossings are found by linear interpolation between samples, so a smooth edge reads a small error that depends on where the samples fall. A clean clock of 4.0 to 5.0 GHz (N = 16 to 20 at 250 MHz) with 10 ps edges (10 to 90%), sampled every 3 ps, reads at most 0.16 ps of period jitter, a reference spur of -87 dBc and a quadrature error of 0.01°, at levels of 0.30 and 0.35 V. Sharper edges read more (0.27 ps and -82 dBc for 7 ps edges). The tests hold a clean clock under 0.25 ps, -80 dBc and 0.02°, and a bench figure near these floors measures the sampling rather than the circuit.

## Lock

For every rising crossing of fb that lies within half a reference period of the ref edges, e is the fb crossing time minus the nearest ref crossing time, so a positive e means fb is late. The comparisons are numbered in time, the first giving e1.

correction_sign judges the first correction by its effect on the phase error. It is 1 when e at the second and at the third comparison both lie strictly between -|e1| and +|e1|, where e1 is the error at the first comparison, and 0 otherwise. A late error of 30 ps that falls to 15.7 ps therefore gives 1 and one that grows to 44 ps gives 0, and the same holds for an early error of -30 ps. An overshoot past zero counts as the right direction as long as it stays smaller than the first error, and a first error of zero gives 0. The third comparison is judged as well, so a correction that helps for one cycle and then drives e back beyond its first size reads 0. Later comparisons are left to lock_error_ps and settle_cycles.

## Step

`step-compare` reads the comparisons e_k of the file as `lock` does, and the model's errors m_k from FILE, one number in ps a line. The model file must hold at least as many numbers as the file has comparisons, and the numbers past those are not used. The first comparison must be at least 1 ps from zero, since it is the step that the figure is a share of.

## Phase detector

`bbpd-sweep` and `bbpd-flip` read one deck of the BBPD testbench, which places one fb pulse in each reference cycle. `--phases` lists the phase of every fb pulse in ps, in time order and separated by commas, and the file must hold exactly one rising crossing of fb for each. A point is named by its phase as written in the list, with m in place of a minus sign and p otherwise, so -1800 gives late_m1800ps.

The pin phase of a point is its fb crossing time minus the nearest ref crossing time (the earlier one on a tie). Its decision is taken from the first sample of late at or after 50 ps before the next fb crossing, or 1.5 ns after the last one, and is late when late is above the level. The decision is read with fb low again, so the latch must have held it. The delay from fb to late is the time from the fb crossing to the first crossing of the level by late, in either direction, within the next 1 ns. The supply column must be the current drawn by the block.

`bbpd-flip` leaves out the points at the `--preset` phase, which are the preset cycles, and judges the rest as probes. The probes can be in any order, but every probe that reads early must lie below every probe that reads late.

`bbpd-offset` reads no file. It takes the two thresholds (flip_ps of the last bracket) found after an early and after a late preset.

## Dithered carry

`dither-mean` reads a current column and compares a toggled code pair with the same two codes held. `--windows` lists six times in seconds for each toggle, separated by commas: the start and end of the toggled window, then of the first hold, then of the second hold. Every mean is the column's integral over its window by the trapezoidal rule, with the window's ends interpolated, divided by the window's length. `--lsb` is in the column's own unit. The toggled window should span whole periods of the toggle, starting at a code change from a settled hold.

## Errors

The tool prints a message on stderr, prints no figure and exits with status 1 in any of these cases:

- the file cannot be read, has no header, or has a row with a different field count,
- a field or an option value is not a finite number,
- a column is unknown or matches more than one name,
- the time column goes back (a repeated time, which ngspice writes at breakpoints, keeps its last row),
- a command has fewer crossings than it needs (2 for freq, 3 for period-jitter in every column it reads, a whole cycle of A holding an edge of each phase for quadrature, one reference period and two edges a period for spur, 11 ref edges and 10 comparisons for lock),
- the model file of step-compare cannot be read, holds a blank, garbled or non-finite line, or has fewer numbers than the comparisons, or the first comparison is under 1 ps,
- a column read by runts or quadrature has a gap longer than 1/`--min-freq` without a full-swing rising edge, or the file has no row after `--from`,
- an entry of `--phases` is empty or not a number, the fb crossings are not as many as the phases, ref has no rising crossing, or a decision would be read after the last row,
- bbpd-sweep finds no change of decision, or a change without a crossing of late within 1 ns of its fb crossing,
- bbpd-flip finds no early or no late probe, or an early probe above a late one,
- bbpd-offset is given a file,
- dither-mean is given a list whose length is not a multiple of six, a window that ends before it starts or lies outside the file, or an `--lsb` that is not positive,
- period-jitter is given both `--column` and `--columns` or neither, or a list with an empty name,
- `--to` is not later than `--from`,
- power is given a window that ends before it starts or lies outside the file, a `--vdd` that is not positive, or a column whose mean over the window is not positive.

A lock trace whose last phase error is 10 ps or more still gives its other figures, but no settle_cycles.

With `--hold-by`, a trace that has a hold but not yet ten comparisons after it, or no hold and fewer than K comparisons, prints comparisons, phase_error_first_ps, correction_sign and any hold_comparison, and no lock figures. The loop bench reads that at each pause to decide when to stop. `--hold-by` under 10 fails.
