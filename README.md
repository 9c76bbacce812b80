# pollcountpixel

pollcountpixel is a counting pixel channel in SKY130 for the backscattered-electron detector of a
scanning electron microscope. A charge-sensitive amplifier (CSA) integrates each hit of 160 aC from
a PIN diode and is reset at the start of every 5 ns frame. A CR shaper turns the CSA step into a
pulse, a continuous-time discriminator with closed-loop input offset storage compares it with the
threshold `vth`, and its output clocks a 12-bit ripple counter. A clamp holds the shaper output at
vssa through each reset, so a frame keeps nothing of the one before it. In test mode a 3 fF capacitor at the
CSA input steps the test voltage `vtest` once a frame, so a wafer tester can count injections.

```
 diode    +--------+     +--------+     +------------------------------+     +--------------+
 ------->-| CSA    |---->| shaper |---->| disc: IOS caps, A1+CMFB, A2, |---->| pcp_ctrl     |--> count[11:0]
          | Cf,rst |     | CR     |     |       decision inverters     | hit | ripple count |
          +--------+     +--------+     +------------------------------+     +--------------+
   inject --^  ^ rst                          ^ vth  ^ az phases, vb             ^ clk rst_n test_en az_req
   (Cinj)      |                              |      |
          +---------------------------------------------------------------+
          | pcp_phase: reset and clamp pulses, injection edge, drivers    |<-- clk, controller phases
          | pcp_bias: constant-gm reference with start-up, baseline vb    |
          +---------------------------------------------------------------+
```

The channel runs on transistors. The discriminator core (storage capacitors, their switches and
A1's input pair with its cascodes and loads) is drawn by `layout/pcp_disc_core.py` and every channel
bench simulates its extracted netlist; the rest is schematic with wire-load estimates. The
controller is simulated as the netlist of kit cells that Yosys synthesises from `rtl/pcp_ctrl.sv`.
The same netlist goes through the kit's stock OpenROAD flow to a routed layout (`flow/`), and the
routed netlist is not simulated as transistors.

A real-number model of the channel (`model/pcp_channel_model.sv`, `doc/model.rst`) takes its
parameters from block simulations at each corner. It runs the long hit trains that give the
counting efficiency and the noise count rate, and it closes the loop around the controller in the
logic's self-checking testbench (`rtl/tb_ctrl.sv`). `doc/datasheet.rst` presents the channel as an
integrator would read it.

## Blocks

| Cell | File | Contents |
|---|---|---|
| pcp_csa | `circuits/pcp_csa.spice` | cascoded NMOS-input stage at 100 uA, PMOS cascode load, 5 fF MIM feedback, lvt reset switch with an input-side dummy |
| pcp_shaper | `circuits/pcp_shaper.spice` | 110 fF MIM in series, 14 kohm res_high_po to vssa, clamp to vssa with its dummy |
| pcp_disc_core | `circuits/pcp_disc_core.spice`, `layout/pcp_disc_core.py` | two 1 pF IOS capacitors with T-switches and outer-plate switches, A1's input pair, cascodes and loads; drawn |
| pcp_disc | `circuits/pcp_disc.spice` | the core, A1's tail and CMFB, A2, decision inverters, hit gating |
| pcp_inject | `circuits/pcp_inject.spice` | 3 fF MIM and its switches |
| pcp_phase | `circuits/pcp_phase.spice` | one-shot from an RC delay on the clock with its width locked to the clock period by a charge pump, reset and clamp pulses, injection edge, non-overlapping auto-zero phases and drivers |
| pcp_bias | `circuits/pcp_bias.spice` | constant-gm reference with start-up, baseline replica powered during auto-zero, 2.3 pF on vb |
| pcp_ctrl | `rtl/pcp_ctrl.sv` | reset and auto-zero sequence, injection enable, clock-gated 12-bit ripple counter |
| pcp_channel | `circuits/pcp_channel.spice` | the channel, with wire-load estimates |

## Ports of pcp_channel

| Port | Direction | Function |
|---|---|---|
| in | input | CSA input, to the PIN diode |
| clk | input | 200 MHz frame clock, vddd levels, running continuously |
| rst_n | input | reset, low for at least 200 ns after the bias has settled |
| test_en | input | test mode: one injection a frame |
| az_req | input | refresh request, a pulse at least every 20 us |
| vth | input | threshold above the baseline, referred to vssa (3.8 mV) |
| vtest | input | injection step (53 mV for 160 aC) |
| count_0 to count_11 | output | hit count |
| hit | output | discriminator output |
| vdda, vssa | supply | analog 1.8 V |
| vddd, vssd | supply | digital 1.8 V |

## Frame timing

Times after `clk` rises through half supply, from `signoff sim signoff/channel.toml phase --corner C`
at commit ecc9746 (schematic, with the CSA, shaper, discriminator and injector as loads). No row
reads the phase bench, so CI does not run it. The frame is closed as one sum at ss_cold in the note
"Frame hygiene", section "The frame at ss_cold".

| Event | tt | ss_cold | ff_hot |
|---|---|---|---|
| reset switch and shaper clamp close (`rst` rises) | 0.12 ns | 0.17 ns | 0.10 ns |
| reset switch opens (`rst` falls) | 1.21 ns | 1.26 ns | 1.18 ns |
| clamp opens (`clamp` falls) | 1.29 ns | 1.38 ns | 1.24 ns |
| injection edge (`inj` rises, test mode) | 1.64 ns | 1.91 ns | 1.47 ns |
| hit starts, the time at which the hit rows are met (`hit_phase` in `benches/common.inc`); a hit that starts 3 ns after the edge is not counted at tt and ss_cold, and one that starts 0.5 ns after it fires later than 4 ns after its start at ss_cold (`hits` with the hit moved, commit ecc9746) | 1.5 ns | 1.5 ns | 1.5 ns |

A charge pump on the one-shot's sink locks the reset's width to about 0.21 of the clock period,
whatever the duty cycle, so the reset ends 1.21 to 1.25 ns after the edge at the crossings of the
ranges as well (note "Crossings"). The lock starts from 0 V at power-up and settles within about
eight frames, inside the time that `rst_n` is held low. A stopped clock lets it drift, so after a
stop the channel needs a new `rst_n` sequence. While `csa_hold` is high the reset and the clamp are
held closed.

## Results

Figures from `signoff run signoff/channel.toml` as run by `make check` in CI at commit 5bdee70, at
the corner where the row is worst (tt: 1.8 V, 27 C; ss_cold: 1.71 V, 0 C; ff_hot: 1.89 V, 70 C).
"Extracted" marks a bench that simulates the discriminator core as extracted from its drawing, with
the other blocks as schematic; "schematic" marks a bench without the discriminator. The noise,
charge and csa_loop benches load the schematic front end with the discriminator whose core is
extracted. The model row
compares the model with the channel whose core is extracted; the logic rows run the controller in
Icarus and through the OpenROAD flow. Rows that are missed are listed in `signoff/pending`.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| train_count_tt | 0 counts | 0 | tt | extracted | met |
| single_hit | 1 fire | 1 | every corner | extracted | met |
| burst_hits | 0 frames | 0 | every corner | extracted | met |
| hit_delay | at most 4 ns | 3.43 ns | ss_cold | extracted | met (3.08 ns at tt, 2.83 ns at ff_hot) |
| threshold_half_peak | 0.48 to 0.52 | 0.503 | tt | extracted | met |
| threshold_snr | at least 7 | 5.92 | ff_hot | extracted | missed (6.28 at tt, 6.92 at ss_cold) |
| residual_offset | within 2 mV, 3 sigma of 30 samples | -1.11 mV | ff_hot | extracted | met |
| offset_drift | within 1 mV | 0.156 mV | ff_hot, 70 C | extracted | met |
| inject_count | 32 counts | 32 | every corner | extracted | met |
| inject_none | 0 counts | 0 | every corner | extracted | met |
| inject_charge | 144 to 176 aC | 162.2 aC | tt | extracted | met |
| power | at most 360 uW | 440.3 uW | tt | extracted | missed |
| csa_stability | at least 45 deg | 68.9 deg | ss_cold | extracted | met |
| cmfb_stability | at least 45 deg | 51.7 deg | tt | extracted | met |
| autozero_stability | at least 45 deg | 79.3 deg | ff_hot | extracted | met |
| bias_startup | 0 to 10 us | 4.69 us | ss_cold, 100 us ramp | schematic | met |
| model_qmin | within 15 % | -4.29 % (111.0 against 115.9 aC) | tt | model, extracted | met |
| logic_bench | 0 failures | 0 in 8000 frames | Icarus | logic | met |
| logic_reset | 0 outputs | 0 | Icarus | logic | met |
| flow_route | 0 violations | 0 | routed | flow | met |
| flow_setup | at least 0 ns | 2.038 ns | slow, 5 % derate | flow | met |
| flow_hold | at least 0 ns | 0.212 ns | fast, 5 % derate | flow | met |
| frame_4ns (stretch) | 0 frames | 4 | tt | extracted | missed |

The logic bench (`rtl/tb_ctrl.sv`) closes the controller, with the kit cells' Verilog models,
around the channel model for 8000 frames of random hits, test_en, az_req and rst_n pulses with
fixed seeds. A reference written from the frame table predicts csa_hold, az_fb, az_ref, inj_en and
the count for every frame, and the bench fails on any mismatch or on a case that the stimulus did
not reach. The flow's slacks are the worst of its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) Liberty corners, both beyond the specification's range.

The project's own rows keep cases of the design review (`doc/design_review.rst`).

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| idle_frames | 0 fires | 0 | every corner | extracted | met |
| vdd_up_lone, vdd_up_burst, vdd_up_idle | 1, 0, 0 | 1, 0, 0 | tt | extracted | met |
| vdd_down_lone, vdd_down_burst | 1, 0 | 1, 0 | tt | extracted | met |
| raised_vth_lone | 1 fire | 0 | ss_cold | extracted | missed (1 at tt and ff_hot) |
| raised_vth_burst | 0 frames | 1 | tt, ss_cold | extracted | missed (0 at ff_hot) |
| raised_vth_delay | at most 4 ns | 3.96 ns | ss_cold | extracted | met (3.68 ns at tt, 3.23 ns at ff_hot) |
| exit_inject_count, exit_inject_none | 32, 0 counts | 32, 0 | every corner | extracted | met |
| autozero_from_cold | within 2 mV | 0.75 mV | ss_cold | extracted | met |
| startup_lone, startup_burst, startup_idle | 1, 0, 0 | 1, 0, 0 | ss_cold | extracted | met |
| frame_hygiene | within 0.5 mV | 1.57 mV | ss_cold | extracted | missed (0.54 mV at tt, 0.84 mV at ff_hot) |
| reset_residue | within 1.2 mV | 1.29 mV | tt | extracted | missed (0.94 mV at ss_cold, 0.56 mV at ff_hot) |
| pedestal_after_large | within 20 aC | +18.6 aC | ss_cold | extracted | met |
| mismatch_single_hit, 16 samples | 1 fire | 0 | every corner | extracted | missed in 7 samples at ss_cold, 2 at tt, 1 at ff_hot |
| mismatch_burst_hits, 16 samples | 0 frames | up to 3 | every corner | extracted | missed in 7 samples at ss_cold, 3 at tt, 2 at ff_hot |
| mismatch_hit_delay, 16 samples | at most 4 ns | no fire within 4 ns in 2 samples | ss_cold, tt | extracted | missed (3.84 ns at worst at ff_hot) |
| mismatch_inject_count, 16 samples | 32 counts | 0 | ff_hot | extracted | missed in 4 samples at ff_hot, 1 at tt (19), 1 at ss_cold (31) |
| mismatch_inject_none, 16 samples | 0 counts | 0 | every corner | extracted | met |

The planted faults are each caught in the same run: `ctrl_inj_en_reset` by logic_reset (1 unknown
output), `ctrl_hit_gate_hold` by logic_bench (7620 failures), `csa_dummy_removed` by train_count_tt
(-20 counts), `inject_cap_doubled`, which also moves the model's injected charge, by inject_charge
(298.0 aC), and the layout fault `disc_core_route_under_cap` by autozero_from_cold (3.77 mV at
ff_hot). `signoff run signoff/disc_core.toml` signs off the drawn core alone: zero DRC errors, LVS
match, and the trip point after auto-zero of the extracted core with the rest of the discriminator
schematic (row core_offset) within 0.02 mV at every corner.

## Using it

Set-up on a fresh machine needs the tools listed below on the PATH and `PDK_ROOT` pointing at the
kit (default `/opt/pdk`). `make sim` and `make check` both start with `make install`, which installs
the Python packages and Icarus from Debian's packages where they are missing, and stops if a tool
that cannot be installed that way is missing.

    make sim         # the main channel bench (train) at typical
    make check       # what CI runs: install, build, tests, sign-off, pending list
    make trains      # long hit trains on the model at each corner (doc/model.rst), not in CI
    make datasheet   # plots and electrical table of doc/datasheet.rst, after make check
    make flow        # the controller's OpenROAD flow into build/flow
    make crossings   # block benches at the crossings of the ranges (doc/crossings.rst), not in CI

`make` synthesises `rtl/pcp_ctrl.sv` with Yosys to sky130_fd_sc_hd cells and writes its SPICE
netlist to `build/rtl/pcp_ctrl.spice`, and writes the drawn core to `build/gds/pcp_disc_core.gds`.
`make sizing` sweeps the gm/ID and delay tables under `sizing/`. `make layout-plot` redraws
`doc/pcp_disc_core.png` from the drawn core with KLayout's Python module. `.ci/run` calls
`make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench of `signoff/channel.toml` at its corners, with DRC, LVS and extraction of the drawn core, and judges the rows |
| ngspice 45 | every analog bench |
| Yosys (with read_slang) | synthesis of the controller |
| Icarus Verilog | the controller's reset test and self-checking testbench, the channel model |
| OpenROAD-flow-scripts with OpenROAD, OpenSTA and KLayout | the controller's flow (`$FLOW_HOME`, default `/opt/orfs/flow`) |
| Python 3 with NumPy, matplotlib, pytest | post-processing, model fits, netlist writer, plots, tests |
| gdstk | the drawing of the discriminator core |
| KLayout (Python module) | the plot of the drawn core |

Only a run whose last line reads SIGNOFF PASS is signed off. While rows are pending a run ends in
SIGNOFF OPEN, and this revision is not signed off.

## Documents

- `doc/datasheet.rst` is the channel's datasheet, with its plots (`doc/datasheet_*.png`) and the
  electrical table generated by `doc/datasheet.py` from a sign-off run.
- `doc/model.rst` describes the channel model, its fits, its agreement with the transistors and the
  long hit trains.
- `doc/design_review.rst` keeps the review's cases, their fixes and the runs that cover them.
- `doc/power.rst` keeps the power budget by block and the attempts to close it.
- `doc/noise.rst` keeps the noise budget in equivalent noise charge and the attempts on its row.
- `doc/frame_hygiene.rst` describes what the reset leaves in the next frame and the attempts to
  remove it.
- `doc/crossings.rst` records the runs at the crossings of the specification's ranges.
- `doc/pcp_disc_core.png` is the drawn core, made by `make layout-plot`.
- `doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
- `sizing/README.rst` describes the sizing tables.
