# Start-up pull-up refused by the model at ss

The start-up pull-up was first drawn as pfet_01v8 0.42/20 um. At ss the BSIM parameter check stops the run, because that bin's Pclm comes out negative. That size predates the project's first commit, so the refused run cannot be rerun from the project. Fix: 0.42/8 um, which is still a weak pull-up and loses to the sensing NMOS once the reference runs.
