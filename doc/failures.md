# Design failures

One note for each failure met while building GUSMIR: what failed, why, and what fixed it.

## The channel's code ratio read 3.64 at tt (channel bench)

The first channel bench stepped the photocurrent from 50 to 200 nA at the first valid code and read
the next valid code: 181 counts, ratio 3.64, a miss of the code_ratio row. Cause: that conversion
starts while the CMI loop is still slewing and ringing from the light step (design review R12, R15);
its first 3 us integrate about 130 nA. Started at 200 nA from the operating point, the same channel
reads 165 in every conversion. Fix: the bench reads the fourth code after the step (181, 161, 166,
165, 165 at tt) and prints the first as code_200n_first, so the step's error stays visible. Ratio now
3.988 at tt (signoff sim channel, 2026-12-22). The step error itself belongs to the step bench.
The slope, the codes from the operating point and the codes after the step come from trial decks,
the channel fixture printing every valid code, run once each through scripts/run_deck.sh at tt on
2026-12-22 and not kept.

## Two controllers cannot share one ngspice run

A channel bench with two channels and two d_cosim controllers (50 nA and 200 nA side by side) stops
with "This VVP simulation has already run and can not be reused" (a trial deck through
scripts/run_deck.sh at tt, 2026-12-22, not kept): Icarus's libvvp runs one simulation a process. Fix: one controller a run; the channel bench steps its light instead.

## `make channel VDD=1.62` ran at 1.8 V (design review R17)

The runner wrote the corner's `.param vdd` before the deck, and the decks set their own
`.param vdd=1.8`, which won. Fix: the decks set no supply, and scripts/run_deck.sh repeats the corner's
temperature and supply after the deck, where the last value wins.

## The supply bench could not bound its average by measured times

`.meas tran i_avg AVG i(Vdd) FROM=t_a` stops ngspice with "Undefined parameter [t_a]": a .meas line
cannot take another measure's result as a bound. Fix: the measures run in the deck's .control block,
where `$&t_a` passes the value.

## cmi_stability is missed: the CMI loop rings (design review R12)

cmistep at tt (signoff sim cmistep, 2026-12-22): I_OUT overshoots 32.1% at 2 nA, 58.7% at 20 nA and 51.1% at 200 nA after a +10% or
-10% light step, against 25% (ss 58.2%, ff 58.3% worst). Cause: the 5 pF detector and the cell's inner
nodes give complex closed-loop poles, and 1 - gamma near 0.04 adds little damping. No attempt at a fix
has been made yet; the row stays on signoff/pending.
