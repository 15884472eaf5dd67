trim search on a rail of known law
* vout_1v0 = base x law^(code - 8), and vref is its half, so the nearest code to 1.000 V is
* known in closed form. The deck carries the sources that the search alters.
.param vdd=2.5 vka=1.2 base=1.0 law=1.0158 alive=1
.param trim0=0 trim1=0 trim2=0 trim3=1
.param ref_on=1 en1_on=1 en5_on=1

.subckt core vka trim0 trim1 trim2 trim3 vout_1v0 vk=1.2 base=1.0 law=1.0158 alive=1
rload vka 0 1meg
bvout vout_1v0 0 v = base * pow(law, (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / vk - 8)
bvref vref 0 v = alive * v(vout_1v0) / 2
.ends core

vsup vin 0 {vdd}
vkasrc vka 0 {vka}
vtrim0 trim0 0 {trim0*vka}
vtrim1 trim1 0 {trim1*vka}
vtrim2 trim2 0 {trim2*vka}
vtrim3 trim3 0 {trim3*vka}
vrefen ref_en 0 {ref_on*vka}
ven1 en_1v0 0 {en1_on*vka}
ven5 en_0v5 0 {en5_on*vka}
xdut vka trim0 trim1 trim2 trim3 vout_1v0 core vk={vka} base={base} law={law} alive={alive}
.include trim_search.ctl
.end
