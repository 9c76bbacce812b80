Controller netlist without its kit cells
========================================

Given as a `netlist` cell, the synthesised controller was included as it is, and ngspice stopped on
the first kit cell ("unknown subckt sky130_fd_sc_hd__clkinv_1"). Given as a `schematic`, signoff
brings in the kit cells it instantiates, and the whole-channel decks simulate.

The controller's transistor bench also took 6.3 minutes with a 10 ps print step, which caps ngspice's
internal step. A 50 ps step takes 2.5 minutes and moves its power figure by 0.5 %; every channel bench
uses a 50 ps print step.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
