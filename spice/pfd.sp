* pfd: tri-state phase-frequency detector of cross-coupled NAND SR latches (the nine-gate form:
* two edge-arming latches, two output gates, one four-input reset gate), rising edges active.
*
*   ref rises -> up high; fb rises -> dn high; both high -> reset (after the reset delay) -> both low.
*   Each side re-arms only when its input has gone low again, so a held-high input gives one pulse.
*   en = 0 holds the reset: up = dn = 0, both sides come out of it armed for the next full edge.
*
* Reset delay: the raw reset (rr, active low) is gated with en (rx = NAND(rr, en), active high),
* then five inverters make rd (active low). rd clears the output gates and the arming latches, so
* the UP-DN overlap is rr's own path plus this delay: sized so the overlap measured in the pump's UP
* and DN current (both above half their static value) is 34 ps at tt, 39 ps at ss_cold, 31 ps at
* ff_hot (benches/pump.py prints it).
*
* Outputs: up/upb and dn/dnb are complementary pairs for the pump's transmission-gate steering
* switches. Both members of a pair go through two stages from the internal active-low output (an
* always-on 1-fin transmission gate stands in for the missing inversion). Its size sets the pair's
* skew at the pump's switches: 1 fin aligns them within ~3 ps, which keeps the pump's in-phase net
* charge near -0.06 fC (2 fins: -0.44 fC).
*
* Devices: lvt throughout (the kit's logic flavour); logic gates nfin=2, which drives the internal
* fan-out of two to three gates; the last stages nfin=4 for the pump's switch gates (two 32-fin slvt
* gates on each output). Stronger drivers made the pump's in-phase charge worse (-1.2 fC at nfin=12).
.subckt pfd vdd vss ref fb en up upb dn dnb

* --- input inverters: rb = !ref, fbb = !fb (isolate the latches from the sources' edges)
Nrbp rb ref vdd vdd pmos_lvt nfin=2     $ one-gate load on ref, enough for the NAND behind it
Nrbn rb ref vss vss nmos_lvt nfin=2           $ pull-down of the same gate, 2 fins
Nfbp fbb fb vdd vdd pmos_lvt nfin=2     $ same as the ref side, for symmetry
Nfbn fbb fb vss vss nmos_lvt nfin=2           $ pull-down of the same gate, 2 fins

* --- UP side -------------------------------------------------------------------------------
* ra = NAND(rb, un): goes high when ref rises (or while up is active)
Nrap1 ra rb vdd vdd pmos_lvt nfin=2     $ NAND2, fan-out 3 (latch, output gate, reset gate)
Nrap2 ra un vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nran1 ra rb ran vss nmos_lvt nfin=2     $ two-high stack
Nran2 ran un vss vss nmos_lvt nfin=2          $ pull-down of the same gate, 2 fins
* arming latch ul/ulb: ul = NAND(ra, ulb), ulb = NAND(ul, rd, en-gated via rd)
Nulp1 ul ra vdd vdd pmos_lvt nfin=2     $ NAND2 of the arming latch
Nulp2 ul ulb vdd vdd pmos_lvt nfin=2          $ pull-up of the same gate, 2 fins
Nuln1 ul ra uln vss nmos_lvt nfin=2           $ stack device, 2 fins like its partner
Nuln2 uln ulb vss vss nmos_lvt nfin=2         $ pull-down of the same gate, 2 fins
Nulbp1 ulb ul vdd vdd pmos_lvt nfin=2   $ NAND2, cleared (high) by rd low
Nulbp2 ulb rd vdd vdd pmos_lvt nfin=2         $ pull-up of the same gate, 2 fins
Nulbn1 ulb ul ulbn vss nmos_lvt nfin=2        $ stack device, 2 fins like its partner
Nulbn2 ulbn rd vss vss nmos_lvt nfin=2        $ pull-down of the same gate, 2 fins
* output gate: un = NAND3(ra, ul, rd) = active-low up
Nunp1 un ra vdd vdd pmos_lvt nfin=2     $ NAND3, drives the output pair and ra
Nunp2 un ul vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nunp3 un rd vdd vdd pmos_lvt nfin=2     $ rd low pulls un high: the clearing edge
Nunn1 un ra unn1 vss nmos_lvt nfin=3    $ three-high stack: 3 fins to keep the set edge
Nunn2 unn1 ul unn2 vss nmos_lvt nfin=3  $ close to an inverter's
Nunn3 unn2 rd vss vss nmos_lvt nfin=3         $ pull-down of the same gate, 3 fins

* --- DN side (mirror of the UP side) ---------------------------------------------------------
Nfap1 fa fbb vdd vdd pmos_lvt nfin=2    $ fa = NAND(fbb, dnn)
Nfap2 fa dnn vdd vdd pmos_lvt nfin=2          $ pull-up of the same gate, 2 fins
Nfan1 fa fbb fan vss nmos_lvt nfin=2          $ stack device, 2 fins like its partner
Nfan2 fan dnn vss vss nmos_lvt nfin=2         $ pull-down of the same gate, 2 fins
Ndlp1 dl fa vdd vdd pmos_lvt nfin=2     $ dl = NAND(fa, dlb)
Ndlp2 dl dlb vdd vdd pmos_lvt nfin=2          $ pull-up of the same gate, 2 fins
Ndln1 dl fa dln vss nmos_lvt nfin=2           $ stack device, 2 fins like its partner
Ndln2 dln dlb vss vss nmos_lvt nfin=2         $ pull-down of the same gate, 2 fins
Ndlbp1 dlb dl vdd vdd pmos_lvt nfin=2   $ dlb = NAND(dl, rd)
Ndlbp2 dlb rd vdd vdd pmos_lvt nfin=2         $ pull-up of the same gate, 2 fins
Ndlbn1 dlb dl dlbn vss nmos_lvt nfin=2        $ stack device, 2 fins like its partner
Ndlbn2 dlbn rd vss vss nmos_lvt nfin=2        $ pull-down of the same gate, 2 fins
Ndnp1 dnn fa vdd vdd pmos_lvt nfin=2    $ dnn = NAND3(fa, dl, rd) = active-low dn
Ndnp2 dnn dl vdd vdd pmos_lvt nfin=2          $ pull-up of the same gate, 2 fins
Ndnp3 dnn rd vdd vdd pmos_lvt nfin=2          $ pull-up of the same gate, 2 fins
Ndnn1 dnn fa dnn1 vss nmos_lvt nfin=3         $ stack device, 3 fins like its partner
Ndnn2 dnn1 dl dnn2 vss nmos_lvt nfin=3        $ stack device, 3 fins like its partner
Ndnn3 dnn2 rd vss vss nmos_lvt nfin=3         $ pull-down of the same gate, 3 fins

* --- reset: rr = NAND4(ul, ra, fa, dl), low when both sides are set --------------------------
Nrrp1 rr ul vdd vdd pmos_lvt nfin=2     $ NAND4, fan-out one gate
Nrrp2 rr ra vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nrrp3 rr fa vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nrrp4 rr dl vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nrrn1 rr ul rrn1 vss nmos_lvt nfin=3    $ four-high stack: 3 fins each
Nrrn2 rrn1 ra rrn2 vss nmos_lvt nfin=3        $ stack device, 3 fins like its partner
Nrrn3 rrn2 fa rrn3 vss nmos_lvt nfin=3        $ stack device, 3 fins like its partner
Nrrn4 rrn3 dl vss vss nmos_lvt nfin=3         $ pull-down of the same gate, 3 fins
* rx = NAND(rr, en): active-high reset, forced on by en = 0
Nrxp1 rx rr vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nrxp2 rx en vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Nrxn1 rx rr rxn vss nmos_lvt nfin=2           $ stack device, 2 fins like its partner
Nrxn2 rxn en vss vss nmos_lvt nfin=2          $ pull-down of the same gate, 2 fins
* reset delay: five inverters rx -> rd (active low), one fin each (the delay sets the overlap; with
* d2 and d3 at twice minimum length it was 40 ps at tt); the last stage nfin=3 drives six gates
Nd1p d1 rx vdd vdd pmos_lvt nfin=1            $ delay stage: one fin
Nd1n d1 rx vss vss nmos_lvt nfin=1            $ pull-down of the same gate, 1 fin
Nd2p d2 d1 vdd vdd pmos_lvt nfin=1            $ delay stage: one fin
Nd2n d2 d1 vss vss nmos_lvt nfin=1            $ pull-down of the same gate, 1 fin
Nd3p d3 d2 vdd vdd pmos_lvt nfin=1            $ delay stage: one fin
Nd3n d3 d2 vss vss nmos_lvt nfin=1            $ pull-down of the same gate, 1 fin
Nd4p d4 d3 vdd vdd pmos_lvt nfin=1            $ delay stage: one fin
Nd4n d4 d3 vss vss nmos_lvt nfin=1            $ pull-down of the same gate, 1 fin
Nrdp rd d4 vdd vdd pmos_lvt nfin=3            $ drives six gate inputs
Nrdn rd d4 vss vss nmos_lvt nfin=3            $ pull-down of the same gate, 3 fins

* --- output pairs ----------------------------------------------------------------------------
* up = INV(TG(un)), upb = INV(INV(un)): two stages each
Nutgn ut vdd un vss nmos_lvt nfin=1           $ always-on pass gate: a stage of delay, no inversion
Nutgp ut vss un vdd pmos_lvt nfin=1           $ PMOS half of the pass gate
Nuip ui un vdd vdd pmos_lvt nfin=2            $ first inverter of the upb path
Nuin ui un vss vss nmos_lvt nfin=2            $ pull-down of the same gate, 2 fins
Nupp up ut vdd vdd pmos_lvt nfin=4            $ drives the pump's switch gates
Nupn up ut vss vss nmos_lvt nfin=4            $ pull-down of the same gate, 4 fins
Nubp upb ui vdd vdd pmos_lvt nfin=4           $ same drive as up
Nubn upb ui vss vss nmos_lvt nfin=4           $ pull-down of the same gate, 4 fins
Ndtgn dt vdd dnn vss nmos_lvt nfin=1          $ dn pair, same as the up pair
Ndtgp dt vss dnn vdd pmos_lvt nfin=1           $ PMOS half of the pass gate
Ndip di dnn vdd vdd pmos_lvt nfin=2           $ pull-up of the same gate, 2 fins
Ndin di dnn vss vss nmos_lvt nfin=2           $ pull-down of the same gate, 2 fins
Ndop dn dt vdd vdd pmos_lvt nfin=4            $ pull-up of the same gate, 4 fins
Ndon dn dt vss vss nmos_lvt nfin=4            $ pull-down of the same gate, 4 fins
Ndbp dnb di vdd vdd pmos_lvt nfin=4           $ pull-up of the same gate, 4 fins
Ndbn dnb di vss vss nmos_lvt nfin=4           $ pull-down of the same gate, 4 fins

* --- wire load on every local net ---------------------------------------------------------
Cw_rb rb vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_ra ra vss {cwire}
Cw_ran ran vss {cwire}
Cw_ul ul vss {cwire}
Cw_uln uln vss {cwire}
Cw_ulb ulb vss {cwire}
Cw_ulbn ulbn vss {cwire}
Cw_un un vss {cwire}
Cw_unn1 unn1 vss {cwire}
Cw_unn2 unn2 vss {cwire}
Cw_fa fa vss {cwire}
Cw_fan fan vss {cwire}
Cw_dl dl vss {cwire}
Cw_dln dln vss {cwire}
Cw_dlb dlb vss {cwire}
Cw_dlbn dlbn vss {cwire}
Cw_dnn dnn vss {cwire}
Cw_dnn1 dnn1 vss {cwire}
Cw_dnn2 dnn2 vss {cwire}
Cw_rr rr vss {cwire}
Cw_rrn1 rrn1 vss {cwire}
Cw_rrn2 rrn2 vss {cwire}
Cw_rrn3 rrn3 vss {cwire}
Cw_rx rx vss {cwire}
Cw_rxn rxn vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_rd rd vss {cwire}
Cw_ut ut vss {cwire}
Cw_ui ui vss {cwire}
Cw_dt dt vss {cwire}
Cw_di di vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
