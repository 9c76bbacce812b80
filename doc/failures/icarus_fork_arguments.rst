Forked hit pulses in Icarus
===========================

The model's testbench first started each hit's current pulse in a process of its own, with
``fork`` and ``join_none`` inside the loop over a frame's hits. Icarus 13 gives such processes the
wrong values: a probe with two launches a frame started both at the last launch's time, and a
variable declared inside the fork read zero for the first pulse. The logic bench met it as well
and passes each hit's phase as a task argument, one launch a frame.

The model's testbench now puts every hit's two current changes on one time-ordered list and
applies them from the testbench's own process, so pulses that overlap or run into the next frame
still add. The Poisson trains of ``make trains`` were rerun after the change.
