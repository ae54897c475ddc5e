* euclna RF ports, 50 ohm each
* Both terminations are noiseless, so the noise bench sees only the amplifier's own noise. The source noise
* is added back at 290 K by the post script.
Vport1 drive1 0 dc 0 ac 0
Rport1 drive1 rfin 50 noisy=0
Vport2 drive2 0 dc 0 ac 0
Rport2 drive2 rfout 50 noisy=0
