# lysbuf_meas

This package turns the raw files of the lysbuf testbenches into sign-off figures. After each run the sign-off tool calls `python3 -m lysbuf_meas BENCH` from the project root, with SIGNOFF_DIR set to the run folder. The command reads the raw files that the deck wrote there and prints one `name = value` line for each figure, plus comment lines starting with `#`.

A check that cannot be made fails. A missing, truncated or garbled raw file, a missing vector or a signal that has not settled ends the command with a non-zero exit and a message on stderr, and nothing is printed on stdout.

## Benches

| Bench | Raw files | Figures |
| --- | --- | --- |
| settle | settle.raw | settle_us (worst edge), settle_rise_us, settle_fall_us |
| wake | wake_*.raw | wake_us, wake_excursion_v, wake_input_kick_mv and release_kick_mv (each the worst case, named in a comment) |
| startup | startup.raw | start_us, error_mv |
| esd | esd_on.raw, esd_off.raw | pad_rise_v (smaller case), drain_ratio and sense_ratio (larger case) |
| thd | thd_direct.raw, thd_source.raw | thd_dbc (the worse source, named in a comment); for each source (direct, source) thd_CASE_dbc (harmonics 2 to 10 of the pad), error_thd_CASE_dbc (harmonics 2 to 10 of pad minus pin), pin_thd_CASE_dbc (harmonics 2 to 10 of the pin itself), h2_CASE_dbc, h3_CASE_dbc, h4_CASE_dbc, all over the pad's fundamental |

Times are printed in us, voltages in V, error_mv, wake_input_kick_mv and release_kick_mv in mV and distortion in dBc. Every figure held to a maximum is a magnitude.

Settling time runs from the reference edge to the last exit of the pad from its band around the final value. A pad that is outside the band anywhere in the last 5% of the window is reported as not settled, so a signal still moving at the end of the record never passes.

- settle: each window starts at the input's 50% crossing and ends where the input leaves its level for the next edge (0.1% of the step). The pad has already moved by the next 50% crossing, which would shift the final value by a large part of the 1 mV band.
- wake: the reference is the last rising 50% crossing of v(en). A case fails when the pad ends more than 10 mV from v(in), because a buffer that never woke still settles somewhere under its load.
- release kick: the bias holds enb (v(xdut.enb)) high until its reference runs, and its fall releases the output stage. From enb's last fall through VDD/2 after the enable edge, the kick is the largest rise of |pad - final| above its least value since that fall. A kick the wrong way at the release and a later move away from the final value both count. A case in which enb never falls keeps its wake figures, and release_kick_mv is then not printed but named in a comment, so the wake row fails on the time. The model bench runs the same deck without enb, because the model has no such net.
- input kick: the largest departure of v(in) from its source node v(vins) after the last rising 50% crossing of v(en), so the level and VDD need not be known. The comment gives its sign. The deck also saves the NMOS pair's tail for `make wake_record`, and the model bench drops that probe from both of its copies of the deck, because the extracted netlist names the net otherwise.
- startup: the ramp ends when v(vdd) first comes within 0.1% of its final value.
- esd: VDD is v(vdd) at t = 0. A node whose peak stays below VDD counts as zero rise.
- thd: the deck drives the pin directly (thd_direct.raw) and then through 10 kOhm (thd_source.raw), and each record is measured alone. The first 10 us of v(pad) are left to the start, and the last two periods of 100 kHz are measured, so the record must run to 30 us at least. The two periods must repeat within 50 uV, or the start has not settled. They are resampled onto a uniform grid that leaves out the repeated end point. The error is v(pad) - v(in) at the pin, behind the source resistance, so distortion that the pad merely follows from the pin is left out of error_thd_dbc and shows in pin_thd_dbc.

## Distortion modes

The distortion deck takes three parameters, whose defaults give the thd_transistor row's point. Each run covers both sources: the pin is driven through 1 mOhm and then, after `alter`, through 10 kOhm.

| Parameter | Default | Meaning |
| --- | --- | --- |
| center | 0.5 | centre of the sine, as a fraction of VDD |
| vpp | 1 | peak-to-peak amplitude in V |
| ret | 0 | return of the 10 kOhm load: 0 for VDD/2, 1 for the sine's centre |

Every parameter needs its own `--at`, because commas in one `--at` make a sweep of that parameter:

```
signoff sim signoff/lysbuf.toml thd_transistor --corner tt --at center=0.25,0.75 --at vpp=0.4
```

## Loop bench

The loop bench is a command bench, `python3 -m lysbuf_meas.loop`, which signoff starts once for each corner and level with the netlist in SIGNOFF_NETLIST and the level in SIGNOFF_LEVEL (0.5 of VDD when a row gives none). It writes a copy of the netlist in which every MOS gate on the top cell's sns is moved to sns_gates, following instance ports into their subcircuits, and fails when it moves none. One ngspice run then takes the closed loop, a voltage injection and a current injection at the level and at 0.15 V from either rail.

| Figure | Source |
| --- | --- |
| phase_margin_deg, gain_margin_db, crossover_mhz | double injection at the level |
| dc_loop_gain_db, dc_loop_gain_low_db, dc_loop_gain_high_db | double injection at 10 Hz, below the dominant pole, at the level and at 0.15 V from either rail |
| formula_* | v(sns)/(v(in) - v(sns)) of the closed loop, for comparison only |

A loop gain that never crosses 0 dB or -180 deg, or that starts near 180 deg, fails the run. The loop gain at the level goes to loop.csv (frequency_hz, loop_real, loop_imag, level), from which the datasheet draws its curve.

## Handover bench

The handover bench, `python3 -m lysbuf_meas.handover`, separates the paths that add phase lag to the loop where both pairs carry signal. It makes the loop bench's split copy, flattens it when it is the hierarchical schematic (a net inside an instance takes the instance name as a prefix, as in Magic's extraction, so `addp` of `xin` becomes `xin_addp`), and writes one more copy for each case below, with one edit. Each edit finds its devices by their nets and fails when it finds none or changes nothing. One operating point of the split copy, with zero-volt sources in series with the devices that a probe replaces, gives the currents and gate voltages that the edits need. The loop of every copy is read by double injection at the level, as in the loop bench.

| Case | Edit |
| --- | --- |
| plain | none |
| switch_dc | the current switch (PMOS, gate on vsw, one end on xin_tailp) replaced by a DC source of its current |
| adder_buffered | every gate on xin_addp (the adder diode and its copies) moved to a net that an ideal unity-gain buffer drives from xin_addp, so the diode node keeps only its drains and its pole leaves the loop |
| switch_mirror_buffered | the same for every gate on xin_swd (the switch mirror) |
| mirror_buffered | the same for every gate on na (the summing mirror) |
| top_sources_dc | the top sources on cp and xin_cp1 (PMOS, gate on xin_vbpr) replaced by DC sources |
| pmos_tail_off | the PMOS tail's gate at vdd, with the NMOS tail and the adder input replaced by DC sources, so the NMOS pair runs alone at its own operating point |
| nmos_tail_off | the NMOS tail, the adder input and the switch mirror's floor off, so the PMOS pair and the switch run alone |
| pmos_held, nmos_held | one pair's sense-side gates held at their operating voltage, which takes that pair's signal out of the loop with its gate capacitance |

Every case that holds currents must leave the operating point where it was: the bench runs an operating point of each such copy and fails when the pad, drv, a folding node, na or pa, or gp or gn moves by more than 1 mV. For each case it prints NAME_phase_margin_deg, NAME_gain_margin_db, NAME_crossover_mhz, NAME_phase_deg (the loop's phase at the case's own crossover) and NAME_phase_at_plain_deg (its phase at the plain copy's crossover). A probed loop that no longer crosses 0 dB or -180 deg within the sweep gets a comment line with the reason instead of figures, because that is a result of the probe. A missing or garbled record fails the run. The ideal sources exist only in the probed copies.

## Raw reader

We read raw files with our own reader in raw.py (numpy only), because spicelib 1.6.4 reads the ngspice 45 files correctly but pulls in matplotlib, scipy and psutil.

## Tests

```
python3 -m pip install -r lysbuf_meas/requirements.txt
python3 -m pytest -q tests
```

The tests need ngspice on PATH and fail without it.
