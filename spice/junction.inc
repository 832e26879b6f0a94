* Junction areas and perimeters of every transistor, one rule per fin (ASAP7 geometry).
* The kit's model cards carry no junction parameters, so BSIM-CMG's defaults apply: CJS 0.5 fF/um^2,
* CJSWS 0.5 fF/um, PBS 1 V, MJS 0.5, no gate-edge term (CJSWGS 0).
.param fin_pitch=27n            $ FIN.S.1, exact fin pitch
.param sd_length=34n            $ GATE.S.2: the diffusion between two gates on the 54 nm pitch
* A device's source and its drain each own one diffusion per fin: fin pitch x sd_length, bounded
* by sidewalls along the fin on both sides (the gate edges are the model's own term). A diffusion
* between two series devices with no contact (a stack's inner node) is shared, so each of the two
* takes half (written {jarea(n)/2}). A device is drawn as one finger: the inner diffusions that
* fingers would share are counted twice, which errs towards more capacitance.
.func jarea(n) {n*fin_pitch*sd_length}
.func jperim(n) {n*2*sd_length}
