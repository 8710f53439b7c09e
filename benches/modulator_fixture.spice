* DECANT whole-modulator fixture with a stepped DC input

.include build/sequencer/sequencer.spice
.include benches/modulator_circuit.spice

* input steps from vid to vid_release at trelease
vinp inp_src 0 pwl(0 {0.6 + vid/2} {trelease} {0.6 + vid/2} {trelease + 1n} {0.6 + vid_release/2})
vinn inn_src 0 pwl(0 {0.6 - vid/2} {trelease} {0.6 - vid/2} {trelease + 1n} {0.6 - vid_release/2})
