* Linear cross-coupled pair with series-resonant degeneration, broken at both gates
* Parameters gm, rl and rdeg come from the including deck.

* PAIR
g1 dp sp gp sp {gm}
g2 dn sn gn sn {gm}
rload_p dp supply {rl}
rload_n dn supply {rl}
vsupply supply 0 dc 0

* TAILS
rtail_p sp 0 1meg
rtail_n sn 0 1meg

* DEGENERATION, SERIES RESONANT AT 600 MHZ
rdeg sp degeneration_1 {rdeg}
ldeg degeneration_1 degeneration_2 100n
cdeg degeneration_2 sn 703.619f

* LOOP BREAK
vinj inj_p inj_n dc 0 ac 1
rinj_p inj_p 0 1k
rinj_n inj_n 0 1k
cbreak_p inj_p gp 1
cbreak_n inj_n gn 1
lbias_p dn gp 1k
lbias_n dp gn 1k
