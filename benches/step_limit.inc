* Time step limit while the comparator decides, included by convert and
* decision_step with a parameter period (the clock period): a 400 MHz sine on a 100 pF
* node, switched on from 0.3 to 10 ns after each rising clock edge. The
* truncation error of its charge holds the step near 0.09 ns (0.2 ns at most).
* Longer steps let the integration damp the latch's growing mode, so small
* inputs stay undecided or come out inverted; at 200 MHz decision_step already
* inverts one. A PWL corner every 0.1 ns did the same job at about 1.7 times the
* extra Newton iterations, since each corner restarts the step at a tenth of
* the gap with first-order integration.
* With the limit at the ten comparator edges of each frame alone the convert
* run at ff_hot stopped on the kit's cards (design notes, step limit in place
* of the grid), so it stays at every edge.
vwin win 0 pulse(0 1 {period/2+0.3n} 0.1n 0.1n 9.7n {period})
* 2.513274e9 rad/s is 400 MHz
bgrid grid 0 v = v(win)*sin(2.513274e9*time)
cgrid grid 0 100p
