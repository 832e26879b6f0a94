* junction rule, per fin
* The kit's model cards carry no junction parameters, so BSIM-CMG's defaults apply (CJS
* 0.5 fF/um^2, CJSWS 0.5 fF/um, PBS 1 V, MJS 0.5, CJSWGS 0).

* ASAP7 geometry
.param fin_pitch=27n            $ FIN.S.1 fin pitch
.param sd_length=34n            $ GATE.S.2, space between gates

* areas and perimeters
* Each source and drain is one diffusion a fin, with a sidewall along each side of the fin.
* A stack's inner node is one shared diffusion, so each of its two devices takes half
* ({jarea(n)/2}). Every device counts as one finger, which errs towards more capacitance.
.func jarea(n) {n*fin_pitch*sd_length}
.func jperim(n) {n*2*sd_length}
