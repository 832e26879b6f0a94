* ring, behavioural view: a current-fed oscillator. vring is held near 0.45 V by a resistive load
* (the supply node of the transistor ring); the frequency is 1 GHz per 20 uA of supply current.
* Two integrators in quadrature (x, y, 1 V amplitude, held by a soft amplitude loop, kicked at 0) carry the
* phase without growing a large state; ck is a rail-to-rail square of x. en=0 stops the phase.
.subckt ring vdd vss vring en ck
Rload vring vss 6.6k
Bw w vss V = (v(en,vss) > v(vdd,vss)/2 ? 1 : 0) * 6.283185307 * 5e13 * v(vring,vss) / 6.6k
Bx vss x I = -v(w,vss) * v(y,vss) + 1e10 * v(x,vss) * (1 - v(x,vss)**2 - v(y,vss)**2)
By vss y I =  v(w,vss) * v(x,vss) + 1e10 * v(y,vss) * (1 - v(x,vss)**2 - v(y,vss)**2)
Cx x vss 1
Ikick vss x PULSE(0 1e10 0 1p 1p 50p 1)          $ a start: x to 0.5 V in the first 50 ps
Cy y vss 1
Bck ck vss V = v(vdd,vss) * 0.5 * (1 + tanh(10 * v(x,vss)))
Rw w vss 1meg
.ends ring
