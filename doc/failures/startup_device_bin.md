# Start-up pull-up refused by the model at ss

The start-up pull-up was first drawn as pfet_01v8 0.42/20 um. At ss the BSIM parameter check stops the run, because that bin's Pclm comes out negative. Fix: 0.42/8 um, which still pulls less than 1 uA and loses to the sensing NMOS once the reference runs.
