* noiseless 75 ohm source into 150 ohm shunts with a series C or L
* F = 1 + R*Rs/|Z|^2: the RC branch is worst at 860 MHz, the RL branch at 170 MHz, both 1.706 dB
.temp 16.85
.param cap={1/(2*3.14159265*170e6*150)} ind={150/(2*3.14159265*860e6)}
Vsrc a b dc 0 ac 1
Rsp a inp 37.5 noisy=0
Rsn b inn 37.5 noisy=0
Rcm b 0 1meg noisy=0
Rshunt inp mid 150
Cshunt mid inn {cap}

Vsrc2 a2 b2 dc 0 ac 1
Rsp2 a2 inp2 37.5 noisy=0
Rsn2 b2 inn2 37.5 noisy=0
Rcm2 b2 0 1meg noisy=0
Rshunt2 inp2 mid2 150
Lshunt2 mid2 inn2 {ind}

.control
set num_threads=1
set filetype=ascii
noise v(inp,inn) Vsrc lin 70 170e6 860e6
write rc.raw noise1.all
noise v(inp2,inn2) Vsrc2 lin 70 170e6 860e6
write rl.raw noise3.all
.endc
.end
