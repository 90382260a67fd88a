# lysbuf

lysbuf is a rail-to-rail class-AB test buffer for SKY130, built as a hard macro. It carries a monitor node of an optical-link transceiver (laser-bias sense, receiver DC level) to a bare pad for the production tester, and sleeps between reads. A res_high_po resistor (Rprot) sits between the output drains and the pad, with gate-off MOS junction clamps at the drains, so an ESD pulse on the pad reaches the drains attenuated. The loop is closed from the pad through a second res_high_po resistor (Rsense) with its own clamp. No DC current flows in the sense path, so the loop removes the drop across Rprot.

The amplifier has two stages. A complementary input pair feeds a summing folded cascode, a floating class-AB control sets the gates of a common-source output stage, and cascoded Miller capacitors on cap_mim_m3_1 compensate the loop. One pin (`en`) powers the buffer down and leaves the pad high-impedance.

```
   in ──► inp ┌──────────────┐ gp, gn ┌───────────────┐ drv ┌────────────────┐
              │ lysbuf_input │───────►│ lysbuf_output │────►│ lysbuf_protect │──► pad
         ┌──► inn            │◄───────│               │     │                │
         │    └──────────────┘ cp, cn └───────────────┘     └────────────────┘
         │      pa, na │ gp, gn                                     │ sns
         │    ┌────────────────┐                                    │
         │    │ lysbuf_classab │                                    │
         │    └────────────────┘                                    │
         └──────────────────────────────────────────────────────────┘
   en ──► ┌─────────────┐
          │ lysbuf_bias │──► vbp vbpc vbn vbnc vsw enb to every block
          └─────────────┘
```

## Results

Every figure below is from the extracted macro (the layout drawn by layout/, Magic's capacitance extraction), made by `signoff run signoff/lysbuf.toml` over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, except the rows marked model: those come from the Verilog-A model (model/lysbuf.va), whose parameters the model bench fits to block runs of the extracted macro at the same corner. The datasheet, doc/datasheet.md, has the least, typical and greatest figure of every row. One bench at one corner is rerun with `signoff sim signoff/lysbuf.toml BENCH --corner CORNER`, and on the schematic with `--schematic`. The figures are those of `signoff run signoff/lysbuf.toml` at a4d5fd7, and `bash .ci/run` at 501f0d3 gave the same values.csv. The drawn configuration (`signoff run signoff/lysbuf_drawn.toml`) gives the same settling figure, 1.252 us at ss_cold, with zero DRC errors, an LVS match and a LEF abstract that its lef check finds true of the layout.

| Row | Limit | Worst (extracted) | Where | Status |
|---|---|---|---|---|
| follower_typical: settling, 1 V step, 0.1% | at most 1.5 us | 0.694 us | tt | met |
| settling | at most 1.5 us | 1.252 us | ss_cold | met |
| swing_low | at most 0.15 V | 0.029 V | ss_hot | met |
| swing_high | at most 0.15 V | 0.047 V | ss_hot | met |
| gain_error | at most 0.2% | 0.045% | ss_hot | met |
| wake_up | at most 10 us | 3.14 us | ss_cold | met |
| startup_time | at most 10 us | 2.51 us | ss_cold, 1 us ramp | met |
| startup_error | at most 10 mV | 0.13 mV | ff_hot | met |
| phase_margin (double injection, eight levels) | at least 55 deg | 57.8 deg | ff_hot, 0.38 of VDD | met |
| gain_margin (double injection, eight levels) | at least 10 dB | 12.1 dB | ff_hot, 0.38 of VDD | met |
| offset, 3 sigma of 30 samples | within 9 mV | -5.46 mV | tt, 0.17 of VDD | met |
| quiescent_power | at most 500 uW | 393 uW | tt | met |
| off_current | at most 5 uA | 3.44 uA | ff_hot | met |
| off_pad_leak | at most 1 uA | 0.009 uA | ff_hot | met |
| esd_pad_rise | at least 3 V | 3.16 V | ff_cold | met |
| esd_drain_ratio | at most 0.5 | 0.299 | ff_cold | met |
| esd_sense_ratio | at most 0.5 | 0.319 | ff_cold | met |
| model_wake_agreement (model against extracted) | at most 20% | 12.9% | ff_hot | met |
| psrr (stretch) | at least 40 dB | 44.2 dB | tt | met |
| thd (stretch, model) | at most -60 dBc | -64.69 dBc | tt | met |
| wake_up_cold_high_supply (project) | at most 10 us | 1.94 us | ss_cold at 1.98 V, -40 C | met |
| settling_cold_high_supply (project) | at most 1.5 us | 1.40 us | ss_cold at 1.98 V, -40 C | met |
| swing_low_cold_high_supply (project) | at most 0.15 V | 0.033 V | ss_cold at 1.98 V, -40 C | met |
| swing_high_cold_high_supply (project) | at most 0.15 V | 0.047 V | ss_cold at 1.98 V, -40 C | met |
| gain_error_cold_high_supply (project) | at most 0.2% | 0.021% | ss_cold at 1.98 V, -40 C | met |
| startup_time_cold_high_supply (project) | at most 10 us | 1.43 us | ss_cold at 1.98 V, -40 C, 1 us ramp | met |
| startup_error_cold_high_supply (project) | at most 10 mV | 0.043 mV | ss_cold at 1.98 V, -40 C, 1 us ramp | met |
| supply_move_error (project, 1.62 to 1.98 V and back) | at most 10 mV | 0.34 mV | ss_cold at -40 C | met |
| wake_up_mismatch (project, every one of 30 samples) | at most 10 us | 1.34 us | ff_cold | met |
| psrr_corners (project) | at least 40 dB | 40.6 dB | ss_cold | met |
| ground_rejection (project, stretch) | at least 40 dB | 27.2 dB | ss_cold | out of reach after three attempts, gates nothing |
| thd_transistor (project, stretch, worse of a direct drive and 10 kOhm) | at most -60 dBc | -61.75 dBc | tt | met |
| gain_error_mismatch (project, stretch) | within 0.2% | -0.291% (3 sigma) | ss_hot, 30 samples | missed after three attempts, gates nothing |
| loop_gain_low (project, double injection at 10 Hz) | at least 60 dB | 69.4 dB | ff_hot | met |
| loop_gain_high (project, double injection at 10 Hz) | at least 60 dB | 45.0 dB | ff_hot | out of reach after three attempts (pending) |
| sleep_edge_excursion (project) | at most 0.3 V | 0.160 V | ff_hot | met |
| release_kick (project, stretch) | at most 10 mV | 70.2 mV | ff_hot, in at 0.25 and 0.75 of VDD | out of reach after three attempts, gates nothing |
| wake_input_kick (project, stretch) | at most 5 mV | 30.9 mV | ff_hot, in at 0.25 and 0.75 of VDD | missed, gates nothing |
| crossover (project, double injection, eight levels) | at most 6 MHz | 4.23 MHz | ff_hot, 0.38 of VDD | met |
| phase_margin_budget (project, stretch, eight levels) | at least 65 deg | 57.8 deg | ff_hot, 0.38 of VDD | out of reach after four attempts, gates nothing |
| gain_margin_budget (project, stretch, eight levels) | at least 12 dB | 12.1 dB | ff_hot, 0.38 of VDD | met |
| model_phase_margin (project, model) | at least 55 deg | 63.2 deg | ff_hot | met |
| model_wake_after_ready (project, model against extracted) | at most 20% | 40.9% | ff_cold | out of reach (pending) |
| model_swing_ends (project, model against extracted) | at most 10 mV | 0.0006 mV | ff_hot | met |
| model_offset_agreement (project, model against extracted) | at most 0.2 mV | 0.069 mV | ss_hot | met |
| model_loop_agreement (project, crossover at 0.17 and 0.83 of VDD) | at most 10% | 2.2% | ss_hot | met |
| model_margin_agreement (project, phase margin at 0.17 and 0.83 of VDD) | at most 5 deg | 1.9 deg | ff_cold | met |
| model_settle_agreement (project, model against extracted) | at most 20% | 18.1% | ff_cold | met |
| model_gain_error_agreement (project, model less extracted) | at most 0.05 points of % | 0.022 | ff_hot | met |
| model_thd_agreement (project, three points) | at most 2 dB | 1.1 dB | tt | met |

The input stage is sized for matching: the PMOS pair is 128/2 um and the NMOS pair 64/2 um, and the folded cascode's top sources and the adder are pfet_01v8 at L = 4 with a gate of their own, so the loads add little offset. `make offset_record` (doc/offset.md) repeats the offset row with 200 samples and other seeds: 4.42 mV at 3 sigma at worst. The mismatch row runs the swing bench with 30 samples at tt, ss_hot and ff_hot. Its end points use different input pairs, so the offset step between the pairs shows up as end-point gain error in a real part; the locked gain-error row is judged without mismatch. The pairs' own mismatch is the floor there, and the area that would halve it costs the phase and gain margins (doc/attempts/gain_error_mismatch.md); the datasheet gives the fraction of samples within 0.2%.

Both pairs and the current switch carry signal through the handover, so the stability rows read eight input levels, five of them there. The PMOS pair's wells sit at a fixed level that a replica of the current switch sets (wellp), so the pair's gate capacitance no longer steps where the switch takes the tail. The in pin's capacitance then stays nearly flat over the input level, and the pad's distortion is mostly the loop's own error, whatever the source impedance. The NMOS pair runs in weak inversion at 0.75 of the switch current, the ratio that keeps the crossover flattest over the eight levels, and a floor current of about 0.5 uA in the switch mirror keeps its tail defined below the handover. The distortion row reads the worse of a direct drive and a 10 kOhm source (doc/attempts/thd_transistor.md, doc/distortion.md). The handover bench (`make handover`, doc/handover.md) takes one node at a time out of the loop on probed copies: the summing mirror's diode node na is the largest lag at every level, and the adder's node addp and the switch add about 2 deg each in the handover. The gain margin budget of 12 dB is met everywhere. The mirror's gate area is what the offset needs, so the plan's 65 deg phase margin stays out of reach after four attempts (doc/attempts/phase_margin_budget.md).

Supply rejection comes from the split of the Miller capacitance, one 0.83 pF piece on cp and five on cn (doc/psrr.md). Each rail's ripple reaches the pad as f over the crossover times its share of the Miller capacitance, and the shares add up to one, so ground ripple on the macro's vss is rejected by 27.2 dB at worst and stays out of reach after three attempts (doc/attempts/ground_rejection.md). The high end's loop gain stays under 60 dB, because MPo runs in triode at VDD - 0.15 V; doc/attempts/ keeps the analysis and the three attempts.

The bias holds the output stage off until its reference runs. Its ready detector compares two copies of the reference, xmrn on vbn sinking about twice what xmrp on vbp sources, each drawn as a unit of its own mirror, so the release does not depend on supply, temperature or process. A weak keeper holds the detector's node up while no reference current flows, and once the part is released xmrp is cut, which leaves xmrn against the keeper alone. `make ready_record` (doc/ready.md) reads the detector's currents with 30 mismatch samples at every crossing of 1.62 to 1.98 V and -40 to 125 C for tt, ss and ff. xmrn carries at least 1.34 times the pull-up before the release and 3.7 times the keeper after it (schematic). Rows at 1.98 V and -40 C bind tt and ss_cold, the wake-up runs with 30 mismatch samples at ff_cold, and the supply_move bench moves a running part's supply across its range (doc/failures/ready_detector_cold_high_supply.md).

At wake-up the folded cascode and both class-AB stacks run from en, both pairs' tails are held near their running levels by weak currents from sleep until the ready edge, and the output pair's gates are switched onto the stacks at that edge with both output gates and MPo's supply switch. `make wake_record` (doc/wake.md) draws the NMOS pair's tail beside the pad at ss_hot. The holds cost about 2 uA of powered-down current at the fast corners. The wake bench prints the pad's largest excursion beyond its start and final values (while the output devices are held off, the 10 kOhm load pulls the released pad toward VDD/2), the pad's largest move away from its final value after the ready edge (release_kick, out of reach after three attempts, doc/failures/release_kick.md) and the in pin's largest departure from its source (wake_input_kick). The esd bench prints the pad rise of each case.

The model is fitted to block runs of the extracted macro at each corner and compared with it only where the fit reads nothing: pad minus in at 0.3 and 0.7 of VDD and at the handover's middle, the end-point gain error, the crossover and phase margin at 0.17 and 0.83 of VDD against the loop broken by double injection, the settle bench's step, and THD at three points. Every agreement row is met at every corner, and the model's THD at 1 Vpp and 100 kHz is -64.69 dBc against the macro's -61.75 dBc, the worse of the two sources (doc/datasheet.md, section Model). The model wakes through the wake bench's ten cases within 5.5 to 12.9% of the macro at every corner. Judged after t_ready, the bias block run's delay that the model copies, it misses by 30.8 to 40.9%, because the macro's output pair is switched in at the ready edge with MPo ahead of MNo and the model has no state for that edge (doc/attempts/model_wake_after_ready.md). Its swing ends and its offsets at 0.17 and 0.83 of VDD equal the macro's, because they are fitted there. Rows not yet met or built are listed, with their reasons, in signoff/pending.

The loop bench (lysbuf_meas/loop.py) reads the follower's loop gain by double injection, as in M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability" (IEEE Circuits and Devices Magazine, 2001). The pad is both output and pick-off, so the loop is broken inside the macro: on a copy of the netlist, extracted or schematic, the gates of the two input pairs' sense-side devices are moved from sns to a net of their own, and the probe is placed between the two. Rsense, the sense clamps and the wiring capacitance stay on sns. The bench also prints the closed-loop ratio v(sns)/(v(in) - v(sns)) under formula_ names, for comparison only. That ratio reads the margins high, because the rail-to-rail input stage also answers to the common level of its inputs.

## Running

```
bash .ci/run     # checks the tools, then make test
make sim         # main job: the settle bench at tt, prints settle_us
make layout      # draws the macro into build/gds/lysbuf.gds and its LEF into build/lef/lysbuf.lef (never committed)
make model       # compiles model/lysbuf.va with OpenVAF into build/model/lysbuf.osdi
```

Every target that runs Python or signoff first makes the venv build/venv from the requirements files in lysbuf_meas/, layout/ and datasheet/ (again when one of them changes) and puts it first on PATH, where the benches' posts find numpy. `make sim` also draws build/gds/lysbuf.gds when it is missing or older than a schematic or the layout script, so it runs as the first command in a fresh clone.

The datasheet is doc/datasheet.md.

`make test` builds the gm/ID tables and sizes from source, compiles the model, draws the layout, runs the pytest tests, runs `signoff run` on every configuration in signoff/ side by side, prints their logs and signoff/pending, and fails on SIGNOFF FAIL or ERROR. signoff/lysbuf.toml holds every row of the specification and simulates the extracted macro. signoff/lysbuf_drawn.toml judges the drawn macro alone: Magic and KLayout DRC, netgen LVS, capacitance extraction, the LEF abstract and the settling row at tt, ss_cold and ff_hot. Three planted faults run with them: tests/faults/startup_missing.patch (the start-up injector left out of the schematic and the layout, caught by the wake row), tests/faults/miller_cut.patch (Ccn left at two pieces of five, so the layout, which follows the schematic, draws two, caught by the model's own phase margin on the short model_loop bench, 34.4 deg at ff_hot) and tests/faults/sense_tap_layout.patch (the sense resistor tapped on the drain side of Rprot in the layout alone, caught by LVS). The last `bash .ci/run` in a fresh clone with an empty HOME took 11.5 minutes (687 s) on eight cores, at 501f0d3: the spec rows of signoff/lysbuf.toml 7.1 minutes and its faults 3.6, with the drawn configuration's checks beside them, and the venv, gm/ID tables, layout and pytest the rest. The time follows what else the machine carries. The model bench sets the spec rows' time, most of it in the macro's ten wake cases, and the faults wait on the wake bench of a buffer that never wakes.

Runs kept outside CI, each a make target whose record is committed in doc/:

| Target | Record | What it runs |
|---|---|---|
| `make headroom` | doc/headroom.md | every signal device's margin above its saturation voltage at 0.15 V, VDD/2 and VDD - 0.15 V, five corners, schematic |
| `make offset_record` | doc/offset.md | the offset bench with 200 mismatch samples and seeds other than the offset row's, at 0.17, 0.5 and 0.83 of VDD, tt, extracted |
| `make psrr_paths` | doc/psrr.md | each block's supply path to the pad at 100 kHz on a copy of the top, tt, schematic |
| `make handover` | doc/handover.md | the loop by double injection on probed copies that hold the current switch, the adder, the switch mirror, the summing mirror, the top sources and each pair in turn, at tt, ff_cold and ff_hot and four levels, extracted |
| `make crossings` | doc/crossings.md | each bench's shortest case at ff with 1.62 V and 125 C, sf and fs cold, ss with low passives, tt and ss at 1.98 V and -40 C, and ff with high passives |
| `make ready_record` | doc/ready.md | the ready detector's currents with its node held at VDD/2, 30 mismatch samples at every crossing of 1.62, 1.8 and 1.98 V with -40, 27 and 125 C, tt, ss and ff with both passive corners, schematic |
| `make picture` | doc/layout.png | a picture of the drawn macro |
| `make wake_record` | doc/wake.md, doc/wake_tail.png | the wake bench at ss_hot with the NMOS pair's tail beside the pad, every case, extracted |
| `make distortion` | doc/distortion.md | the model's THD from 10 kHz to 1 MHz and 0.1 to 1.4 Vpp at tt, and the extracted macro beside it at 100 kHz with 1 and 0.4 Vpp and at 30 kHz with 1 Vpp; the extracted macro at tt, ss_cold, ss_hot and ff_hot, at 0.4 Vpp about four levels and with the load returned to the sine's centre, each case with the in pin driven directly and through 10 kOhm |
| `make datasheet` | doc/datasheet.md, doc/datasheet/*.png | the datasheet's table from the last sign-off run, its curves, and the in pin's capacitance at twelve input levels and every corner (extracted) |

A design attempt on an unmet row is a patch in doc/attempts/ on the commit that its Base line names, with a record beside it. `make attempt PATCH=doc/attempts/NAME.patch RUN="BENCH --corner CORNER"` (bench/attempt.sh) applies it to a copy of that commit in build/attempts/NAME, builds the copy's layout and runs `signoff sim` there, so every figure in an attempt's record can be rerun.

At the crossings of doc/crossings.md (ff with 1.62 V and 125 C, sf and fs with 1.62 V and -40 C, ss with low passives at 1.62 V and -40 C, tt and ss at 1.98 V and -40 C, and ff with high passives at 1.98 V and 125 C), every row holds on the extracted macro, supply rejection included (42.0 dB at least, at ss with 1.98 V and -40 C) and the phase margin by double injection at VDD/2 (59.7 deg at least, at ff with 1.62 V and 125 C). The exceptions are the quiescent power at the two fast hot crossings (528 and 557 uW, a row the specification binds at tt only) and the rows that are unmet at the corners as well (loop_gain_high and the stretch rows), which are listed in signoff/pending. The offset row is a mismatch row judged at tt and does not run there. The wake-up, settling, swing and start-up benches also run at 1.98 V and -40 C with each crossing's process and passives, and hold there too.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Yosys | reads the Verilog stub in a test |
| Magic, netgen, KLayout | device generation for the layout, and the DRC, LVS and extraction that signoff runs |
| Python 3.11 with numpy, pytest, gdstk and matplotlib | gm/ID tables, sizing, the layout script, measurement code and the model bench (lysbuf_meas), the datasheet's plots, and their tests |
| GNU make | the build |

The SKY130 models are read from the PDK under $PDK_ROOT. signoff supplies models, corners, seeds and cells to every deck.

## Layout of the repository

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block, the top lysbuf.sp, and the Verilog stub lysbuf.v |
| layout/ | the gdstk layout script: one module a block, the top in lysbuf.py, and lef.py, which has Magic write the LEF |
| model/ | the Verilog-A model |
| datasheet/ | the scripts that fill the datasheet's table and draw its curves |
| bench/ | plain ngspice decks, one a bench; bench/blocks/ holds block-level benches; the crossings, ready-detector and design-attempt runners |
| lysbuf_meas/ | raw-file reader, the settling, wake-up, start-up, clamp and distortion measurements, the loop and handover benches, and the model bench |
| sizing/ | gm/ID sweeps, the sizing script, and the reports of the headroom, offset, supply-path and handover records |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | review table, design notes, records of the runs outside CI, attempts on unmet rows |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes itself |
