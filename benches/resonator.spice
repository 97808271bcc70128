.subckt fbar xa xb kick=0
c0 xa xb 5.3p
lm xa motional_1 530.51648n
cm motional_1 motional_2 132.629119f
rm motional_2 xb 1
* a 50 ps charge into Cm sets the initial motional amplitude, and is zero unless a bench asks
ikick motional_2 motional_1 pwl(0 0 10p {kick} 60p {kick} 70p 0)
.ends fbar

.subckt fbar_package xa xb gnd kick=0
* PAD AND BOND WIRE
cpad_a xa gnd 0.2p
cpad_b xb gnd 0.2p
lbond_a xa ta 0.5n
lbond_b xb tb 0.5n
xfbar ta tb fbar kick={kick}
.ends fbar_package
