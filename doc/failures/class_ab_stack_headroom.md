# Class-AB PMOS stack does not fit at ss_cold

The PMOS diode stack that biases the floating class-AB pair holds one MPo replica and one floating-PMOS replica in series. With MPo drawn as pfet_01v8, the replica needs about 1.05 V at ss_cold (100 uA, 200/0.25 um) and the lvt floating device about 0.6 V, so the stack asks for 1.65 V from a 1.62 V supply before the sink has any headroom.

Fix: MPo and its replica are pfet_01v8_lvt (0.62 to 0.73 V at ss_cold), which leaves the sink about 0.2 V. The lvt device brings the leakage problem noted in the supply-switch note.

The voltages in this note are diode-connected operating points from runs made before the project's first commit, outside the project, and cannot be rerun.
