# Floating-source copy pushed into triode by a wider summing mirror

Widening the summing mirror (xmn5/xmn6) from 16/4 to 48/2 and then 96/2 um lowered its gate voltage na by about 0.15 V. The copy of the floating class-AB pair between pa and na sets na through its NMOS (xmfn2), whose gate sits at the class-AB stack voltage vabn. With na lower, xmfn2 wanted more current than the fold supplies, and its drain-source voltage collapsed to 20 to 75 mV at every corner. Both figures, the margin from the headroom bench, came from working versions of the circuit that were never committed, so they cannot be rerun.

Fix: xmfn2 is 1/1 um instead of 10/1 um. It needs more gate voltage for the same current, so it stays saturated with na at the mirror's lower level. The copy only sets pa and na, so its size does not enter the output stage's quiescent current.
