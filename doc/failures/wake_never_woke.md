# A buffer that never wakes must fail the wake row

The wake row measures the time from enable to the last exit of the pad from 0.1% of its final value. With the bias stuck off, the 10 kOhm load holds the pad at VDD/2, which is steady, so a naive measurement calls it settled soon after enable.

The first fix stopped the measurement with an error when the pad ended more than 10 mV from the input. That catches the slip, but signoff counts a run that gives no value as an error and not as a caught fault, so a planted start-up fault was not counted. The measurement now reports such a case as not woken within the record, with the whole record after enable as its figure (about 20 us against the 10 us limit), and names the case and the reason in a comment line. The planted fault tests/faults/startup_missing.patch, which leaves out the start-up injector, then failed the wake row at tt, ss_cold, ss_hot and ff_cold, with 20.0 us at each. At ff_hot leakage started the bias within 6.7 us. These figures come from `signoff run signoff/lysbuf.toml --only faults` at 07fec6f (schematic).
