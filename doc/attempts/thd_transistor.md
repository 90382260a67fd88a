# Distortion on the transistors

The project row thd_transistor holds the pad's THD (harmonics 2 to 10) for 1 Vpp at 100 kHz about VDD/2, into 10 kOhm and 20 pF, from a 10 kOhm source, at -60 dBc or less at tt on the extracted macro. It is met: -60.81 dBc in the last sign-off run (`signoff run signoff/lysbuf.toml`, extracted). The design aimed at -62 dBc, which the schematic gives (-62.31 dBc, `signoff sim signoff/lysbuf.toml thd_transistor --schematic --corner tt` at a166126) and the extraction does not.

## What sets it

Both error terms at the pad are proportional to the input's slope. The loop's error is dv/dt over 2 pi times the crossover, and the crossover follows the input stage's gm over the input level. The drop across the source is the in pin's current times 10 kOhm, and the pin's capacitance follows the input level too: it is small where the PMOS pair runs, because the pair and its well follow the input, and rises above the handover, where the idle PMOS pair's gate capacitance is no longer bootstrapped: 0.39 pF at 0.17 of VDD, 0.74 pF at VDD/2 and 0.88 pF at 0.83 of VDD (`signoff sim signoff/lysbuf.toml input --corner tt --at level=0.17,0.5,0.83`, extracted, 100 kHz). The pad's distortion follows the sum of the two. The runs that separate them are in the distortion record (`make distortion`): a direct drive, 0.4 Vpp about several levels, and the load returned to the sine's centre. The load's return makes no difference, so the output stage does not set the figure.

## Fix

The handover's gm peak came from both pairs in moderate inversion, and the step came from the NMOS pair's higher gm/ID. The NMOS pair is now 64/2 um in weak inversion (gm/ID 24), so its gm barely rises as the handover halves its current, and the switch mirror feeds it 0.8 of the switch current, which sets its gm a little above the PMOS pair's. The rise of the loop gain above the handover then cancels the rise of the pin's capacitance, for the 10 kOhm source. Driven directly, the same circuit gives the loop's error alone, which the distortion record lists.

The mirror ratio was chosen by scanning it on the schematic at tt, which put the least THD near 0.8 (0.75 leaves the pin's step uncancelled, 0.85 over-corrects it). That scan ran in a scratch copy outside the project and cannot be rerun as it stands; the design's own figures above and in the distortion record come from the project's benches.

## Earlier attempts

Three attempts before this change kept the 16/2 um NMOS pair's ratio to the PMOS pair's gm/ID and moved the Miller capacitance (commits 9d4bf74, 02a5977 and 6ab9980): -53.3, -59.0 and -59.9 dBc at tt on the schematic, the last with four pieces of Ccn, which the double injection showed to leave under 10 dB of gain margin. They are superseded by the fix above.
