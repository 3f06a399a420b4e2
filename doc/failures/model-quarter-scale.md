# Model: quarter-scale agreement lost with the bootstrapped switch, and regained

## What failed

With the bootstrapped input switch in place of the transmission gates, the
project row model_agree_quarter (model and transistors within 1.5 ns on the
quarter-scale steps of benches/settle_quarter.sp) rose from 1.12 ns to
1.64 ns at ss_n40. The full-scale row model_agree improved at the same time.

| Corner | Quarter, model | Quarter, transistors | agree_quarter_ns | Full, model | Full, transistors | agree_ns |
|---|---|---|---|---|---|---|
| tt | 10.24 ns | 9.32 ns | 0.96 | 12.70 ns | 12.29 ns | 0.42 |
| ss_n40 | 11.16 ns | 9.73 ns | 1.64 | 13.87 ns | 14.02 ns | 0.15 |
| ss_85 | 13.35 ns | 11.97 ns | 1.42 | 16.97 ns | 16.24 ns | 0.73 |
| ff_n40 | 7.73 ns | 6.88 ns | 0.91 | 9.25 ns | 9.19 ns | 0.06 |

The figures are from `signoff sim` of the model bench at each corner on the
tree after commit f035f01, with the slew bench's new fixtures and KLU in the
settle decks, core extracted, other blocks schematic.

## Cause

The model's parameters hardly moved. The transistors now settle both step
sizes about 0.7 to 1.1 ns sooner than with the transmission gates of commit
3df18d8 (quarter scale 9.73 against 10.39 ns at ss_n40, full scale 14.02
against 15.13 ns). The likely reason, not checked by a run of its own, is the
first nanosecond of the hold, in which the output used to move about 0.09 V
against the step. The wide PMOS of the old input gate turned off close to the
start of the hold, while the bootstrapped switch opens before PH2 through an
NMOS alone.

The model gives the slow settling component one share of every step, fitted
to the slew bench's full-scale step. Before the switch changed it settled
full-scale steps about 1 ns early and quarter-scale steps about 1 ns late, and
both rows held. The transistors' gain of about 1 ns moved the full-scale
difference near zero and the quarter-scale one past 1.5 ns at ss_n40.

## Attempts

1. The model as it was (one slow share): 1.64 ns at ss_n40, the table above.
2. The slow share and its time constant fitted at two step sizes, the slew
   bench's step and the same step with a quarter of the charge, and taken on
   the straight line between them. The quarter-charge step of the slew bench
   fitted a share of 2.4% with a 5.2 ns time constant at ss_n40 (2.1% and
   5.4 ns at ss_85), a longer tail than the full-scale step's 1.96 ns. With
   those figures the model would settle quarter-scale steps later still, not
   sooner, so the change was not kept.

In the whole run of commit b3c7dcf the whole circuit's error after a
quarter-scale step at ss_n40 decays with about the model's own time constant
(1.9 ns) but is about half the model's from 3 ns on (18.5 against 33.2 mV at
3 ns, 1.05 against 2.48 mV at 8 ns, model/ss_n40 run folder of that CI run).
The second attempt read the slew bench's quarter-charge step through the
fitted share alone (2.4%) and took it for a smaller tail. Its waveform,
looked at afterwards, has the whole circuit's tail: 0.79% of the step at
8 ns and 0.31% at 10 ns, against 0.85% and 0.32%. The low share came from
the fit, which the model with its clock started at the hold could not match
at that size.

3. The slow component decays only while the loop is linear and pauses while
   it slews, where before it decayed from the start of the hold. The
   waveforms of the whole run of b3c7dcf show why one share cannot serve
   both sizes: after the last slewing the transistors' error decays with one
   time constant (about 1.95 ns at ss_n40) at both sizes, and at 8 ns the
   quarter-scale error is 0.8% of its step in the whole circuit and in the
   slew bench with a quarter of the charge alike, against 2.1% for the
   full-scale step. The full-scale step slews for about 1.7 ns longer. A
   share that decays from the start of the hold loses part of itself while
   the step slews, so the fit to the full-scale step inflated it (0.42 at
   ss_n40) and the quarter-scale step, which never slews, kept all of it.
   With the pause the fit gives 0.20 at ss_n40 (rms 0.010 mV, against
   0.012 mV before) and the model is kept.

A first form of the third attempt restarted the slow clock whenever the loop
left the slew limit. Where the goal rose faster than the slew rate the loop
fell back into slewing and the goal dropped again, and the restart fell on
the 10 ps integration steps, so the fit's cost was jagged and the unit test
that refits the model's own step found a share of 0.52 against 0.5. The
pause, split within the step where the demanded rate crosses the slew rate,
gives a smooth cost, and the fit now starts its search from the three best
shares of its grid, since the cost can still have more than one valley.

The third attempt was replayed with the stored waveforms of that run at all
four corners (the same fit on the same slew bench step, then the model on
the settle stimuli). The first form was also checked with `signoff sim` of
the model bench at ss_n40 (0.23 and 0.29 ns), which gave exactly the replay's
figures.

| Corner | slow_share | slow_ns | agree_ns | agree_quarter_ns |
|---|---|---|---|---|
| tt | 0.112 | 1.71 | 0.38 | 0.38 |
| ss_n40 | 0.196 | 1.94 | 0.26 | 0.15 |
| ss_85 | 0.095 | 2.59 | 1.19 | 0.22 |
| ff_n40 | 0.617 | 0.93 | 0.31 | 0.23 |

Both rows are met at every corner. The full-scale agreement at ss_85 came
closer to its limit (0.73 to 1.19 ns), because the model now settles that
step later than the transistors. A tried variant, the slow component as a
pole-zero doublet driven by the output's own motion, met both rows at
ss_n40 (0.99 ns) and ss_85 (0.86 ns), but at tt and ff_n40 its fitted share
ran to the bound of 0.9 and beyond, so it was not kept.
