* kiebal_coil: lumped spiral, Q = 10 at 2.45 GHz
.subckt kiebal_coil a b l=1n
* DC resistance of a thick top-metal spiral, 0.25 ohm per nH
Ls a mid {l}
Rs mid b {0.25*l/1n}
* parallel loss for Q = 10 at 2.45 GHz
Rp a b {10*2*3.14159265*2.45e9*l}
.ends kiebal_coil
