Noise budget
============

The threshold is half the lone-hit peak at typical, so the noise row is a ratio of two front-end
figures: the rms noise at the shaper output and the peak that one 160 aC hit gives there. We keep
the budget in equivalent noise charge (ENC), the rms noise divided by the peak and scaled to
160 aC, because every source then reads in the unit of the threshold (80 aC at typical).

The figures come from the ``noise`` bench (``signoff sim signoff/channel.toml noise --corner C``,
schematic). It loads the shaper with the discriminator in its counting state, integrates
``.noise`` from 1 MHz to 10 GHz, prints each device's share of the noise power, and scales the
noise to charge with the peak of a lone hit in a clean frame of the same front end. ngspice has no
periodic noise analysis, so every figure here is an estimate from ``.noise`` with the reset held
open.

Budget at ff_hot
----------------

ff_hot binds: the feedback capacitor is smallest there and the temperature highest. At that corner
the threshold of the typical corner is worth 80 aC times the ratio of the typical to the ff_hot
peak, which was 84 aC for the first cut. Threshold over noise of 7.5 needs an ENC of 11.2 aC.

.. list-table:: ENC at ff_hot by source (aC rms)
   :header-rows: 1

   * - Source
     - First cut
     - Now
   * - CSA input device, thermal
     - 10.6
     - 7.0
   * - CSA input device, 1/f
     - 5.6
     - 5.1
   * - CSA load pfet
     - 5.8
     - 3.2
   * - Shaper resistor
     - 4.5
     - 2.9
   * - CSA pfet cascode
     - 2.9
     - 2.0
   * - CSA nfet cascode
     - 2.4
     - 1.6
   * - Cascode gate bias
     - 3.0
     - under 1
   * - Rest
     - 1.5
     - 1.4
   * - Total
     - 15.0
     - 10.1
   * - Threshold over noise
     - 5.6
     - 8.0

The first-cut column is the ``noise`` bench at ff_hot run on the first cut's circuits (commit
c7140c5) with today's bench. The second is the same bench on the present front end. Threshold over
noise is the threshold in charge at ff_hot (half the typical peak, 80.9 aC now) over the ENC. The
row itself divides ``vth`` by the rms noise, so it reads the same once ``vth`` is set to half the
typical peak of the channel.

What moved it
-------------

- The CSA band limit grew from 50 to 160 fF. White series noise falls faster with the bandwidth
  than the peak does, and the peaking time grows by about 0.3 ns.
- The shaper capacitor grew from 110 to 220 fF with the same 14 kohm, so tau_s is near 4 ns. Less
  of the CSA step is lost to the discriminator's input capacitance, and the resistor's kT/C is
  spread over a larger node. The pulse no longer returns to the baseline inside the frame, so the
  shaper clamp restores it every frame.
- The load pfet runs at about 0.4 V of overdrive (2/4 um fingers instead of 2/2 um). To make room,
  the pfet cascode is three times wider with its bulk on its source, which lowers its source from
  1.36 V to about 1.15 V.
- The cascode gate capacitor grew from 100 to 400 fF, which rolls the bias noise off near 4 MHz.
- The CSA current rose from 100 to 116 uA with the band limit holding tau_a.
- The input device was left alone. Its thermal and 1/f parts pull its area in opposite directions,
  and at 24/0.15 um it sits close to the optimum for this detector capacitance.

Attempts on the row
-------------------

Each attempt was judged by the same bench at tt, ss_cold and ff_hot, with the threshold taken as
half the clean-frame peak at typical.

#. Cascode gate capacitor, band limit raised to 220 fF, the lower-noise load: 7.16 at ff_hot, with
   the peak down from 8.3 to 6.2 mV. A larger shaper capacitor with the resistor cut to hold tau_s
   at 1.5 ns made it worse (5.9), because the CSA's band limit then came from a resistive load.
#. The shaper capacitor at 220 fF with the resistor kept at 14 kohm, band limit 160 fF, CSA at
   116 uA: 8.03 at ff_hot, 8.70 at tt and 9.74 at ss_cold, with a 9.5 mV peak at typical.

The clamp samples kT/C on the shaper node when it opens (about 0.12 mV rms on 270 fF at 70 C),
which ``.noise`` cannot see. Added in quadrature it takes about 3 % off the ratio.
