* Behavioural stand-ins for the cascode mirror cells, with figures known by hand, for tests/test_characterise.py.
* Rin sets V(IN) from the rail. Each output B source gives, into an NMOS output and out of a PMOS one,
* ratio * Iin * (1 + e) * (1 - exp(-(|V(out) - V(rail)| - knee)/vk)) + (V(out) - V(IN))/rout
* where knee = V(VC) - V(rail) - vgs for NMOS and V(rail) - V(VC) - vgs for PMOS, so a wrong VC moves the figures.
* Rleak joins the two NMOS outputs, so its current shows when the other output is not held at V(IN).

* NMOS, 1:15 twice, V(IN) 0.5 V at 10 uA, vgs 0.6 V, Rleak 5 Mohm
* OUT1 e +0.02, rout 2 Mohm, vk 50 mV
* OUT2 e -0.03, rout 0.5 Mohm, vk 30 mV
.subckt cascode_mirror_n IN OUT1 OUT2 VC RAIL
Rin IN RAIL 50k
Rvc VC RAIL 1g
Rleak OUT1 OUT2 5meg
B1 OUT1 RAIL I = 15*(v(IN,RAIL)/50k)*(1+0.02)*(1-exp(-(abs(v(OUT1,RAIL))-v(VC,RAIL)+0.6)/0.05)) + v(OUT1,IN)/2meg
B2 OUT2 RAIL I = 15*(v(IN,RAIL)/50k)*(1-0.03)*(1-exp(-(abs(v(OUT2,RAIL))-v(VC,RAIL)+0.6)/0.03)) + v(OUT2,IN)/0.5meg
.ends cascode_mirror_n

* PMOS, 1:1, V(IN) 0.45 V below the rail at 75 uA, vgs 0.65 V
* OUT1 e -0.015, rout 0.8 Mohm, vk 40 mV
.subckt cascode_mirror_p IN OUT1 VC RAIL
Rin RAIL IN 6k
Rvc RAIL VC 1g
B1 RAIL OUT1 I = 1*(v(RAIL,IN)/6k)*(1-0.015)*(1-exp(-(abs(v(RAIL,OUT1))-v(RAIL,VC)+0.65)/0.04)) + v(IN,OUT1)/0.8meg
.ends cascode_mirror_p
