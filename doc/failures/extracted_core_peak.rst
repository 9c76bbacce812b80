Extracted core lowers the lone-hit peak
=======================================

With the drawn core extracted in the channel benches, the hits bench at tt gave a lone-hit peak of
3.50 mV at the shaper output, against 5.69 mV with the core's schematic in the same tree. Neither
fires on the lone hit (threshold 4.4 mV), and both leave 2 burst frames wrong and 2 or 3 hit-free
frames firing, so the channel already failed these rows at tt before the core was extracted.

The drop comes from the core's wiring on the input side. The bottom plate of the inp capacitor adds
9.9 fF from inp to vssa, and the plus plate gains about 10 fF to the tail, vssa and the minus plate.
In working copies of the extracted deck, removing all the core's wiring capacitance brought the
peak back to 5.61 mV; keeping only the capacitance on inp gave 4.19 mV, keeping the rest gave
4.59 mV. A few tens of fF move the peak this much because the peak is read at the end of a 5 ns
frame, on a shaper with a 4 ns time constant, just before the next reset's step.

Nothing was changed in the core. These capacitances belong to the drawn devices and wires, and
before the core was split off its schematic carried estimates of 8 fF on inp and 4 fF on each plate. The front end
must be sized with the extracted core as its load, and the hit rows stay open until it is.

The figures come from `signoff sim signoff/channel.toml hits --corner tt`, with and without
`--schematic`, on the design as it stood then, and from working copies of that run's deck that
are not kept.
