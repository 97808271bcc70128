Bobreso pair device noise at the bias of one mode
* Fields in double angle brackets are filled in by bobreso/noise.py: the kit header, the project root, the mode name and its strap level (1 full, 0 economy).
.include "<<header>>"
.include "<<root>>/benches/pair_with_tail.spice"
* Sparse 1.3, because ngspice refuses .noise under the header's KLU
.option sparse

* PAIR AND TAIL
* Gates and sources are held at AC ground from 1 Hz up, so each drain carries its own device's
* noise current into the load alone.
x<<mode>> dp dn gp gn sp sn pair_with_tail full=<<full>>
cground_p gp ground_p 1
vground ground_p 0 dc 0 ac 1
cground_n gn 0 1
csource_p sp 0 1
csource_n sn 0 1

.control
set num_threads=1
set filetype=binary
op
noise v(dp) vground dec 20 1k 100meg 1
setplot noise1
write pair_noise_<<mode>>.raw onoise.m.x<<mode>>.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt
+ onoise.m.x<<mode>>.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt.1overf
.endc
.end
