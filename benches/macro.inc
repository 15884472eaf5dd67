* CONVERGENCE
* A 1e15 ohm shunt on every node, 1 fA per volt, lets the operating point of the powered-down
* macro converge at ss with the drawn OTA, where gmin and source stepping failed without it.
.options rshunt=1e15

* SUPPLIES
* Each deck sets vsup itself, because some of them ramp the input rail.
rsup vsup vin 1
vkasrc vka 0 {vka}

* TRIM CODE FROM THE SEARCH
vtrim0 trim0_s 0 {trim0*vka}
vtrim1 trim1_s 0 {trim1*vka}
vtrim2 trim2_s 0 {trim2*vka}
vtrim3 trim3_s 0 {trim3*vka}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k

* CLOCK AND RESET
* 1.28 MHz bench clock with 5 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vka} 100n 5n 5n 385.6n 781.25n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 2u 0 2.01u {vka})
rrst rst_s rst_n 1k
ren en_s en 1k

* OUTPUT CAPACITORS
cout1 vout_1v0 esr1 100n
resr1 esr1 0 50m
cout5 vout_0v5 0 10n
