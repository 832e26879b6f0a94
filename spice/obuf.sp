* obuf: glitch-free output gate and tapered inverter chain.
*   A latch, transparent while in is low, takes en; out = in AND (latched en). en can only change
*   the gate while in is low, so out never carries a runt pulse: it starts and stops with whole
*   high phases of in. en=0 holds out low.
*   Chain: NAND (2 fins) -> 4 -> 12 -> 36 fins, a taper of ~3 a stage, so out swings rail to rail
*   into a copy of its own last stage (36+36 fins, ~8 fF with wiring) at up to ~10 GHz.
.subckt obuf vdd vss in en out
Nib1 inb in vdd vdd pmos_lvt nfin=1          $ local in-bar for the latch's transmission gates
Nib2 inb in vss vss nmos_lvt nfin=1
* latch: TG passes en while in=0; the keeper TG closes the loop while in=1
Ntg1n l en inb vss nmos_lvt nfin=1           $ minimum: en is a slow logic input
Ntg1p l ... 
.ends obuf
