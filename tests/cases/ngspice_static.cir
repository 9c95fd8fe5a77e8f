* Test input of measure/static.py: an ideal rotator of behavioural sources, swept by ngspice
* through the 512 states in one DC sweep and written as the static bench writes it.
* State n = 4p + m: code p; m = 0, 1, 2, 3 is symbol (1,1), (-1,-1), (1,-1), (-1,1).
* Weights and sign bits as the decoder's table; routing as the switch map:
* A goes to I when I = Q, else to Q, positive as Q*sgn(c); B positive as I*sgn(s); a positive
* output sinks its current into the minus-side load. Run: ngspice -b ngspice_static.cir
.param rl=220 iu=16u vgs=0.6
Vdda vdda 0 1.2
Vsw sw 0 0
Bn n 0 v = nint(v(sw))
Bp p 0 v = floor(v(n)/4)
Bm m 0 v = v(n) - 4*v(p)
Bi ti 0 v = (v(m) < 0.5 || (v(m) > 1.5 && v(m) < 2.5)) ? 1 : -1
Bq tq 0 v = (v(m) < 0.5 || v(m) > 2.5) ? 1 : -1
Bk k 0 v = v(p) + 16 - 128*floor((v(p) + 16)/128)
* currents of DAC A (weight |c|) and DAC B (weight |s|), and their polarities
Ba ia 0 v = {iu}*nint(63*abs(cos(v(k)*pi/64)))
Bb ib 0 v = {iu}*nint(63*abs(sin(v(k)*pi/64)))
Bpa pa 0 v = v(tq) * ((v(k) > 31.5 && v(k) < 95.5) ? -1 : 1)
Bpb pb 0 v = v(ti) * ((v(k) > 63.5) ? -1 : 1)
Beq eq 0 v = (1 + v(ti)*v(tq))/2
Boip oip 0 v = v(vdda) - {rl}*(v(ia)*v(eq)*(1-v(pa))/2 + v(ib)*(1-v(eq))*(1-v(pb))/2)
Boim oim 0 v = v(vdda) - {rl}*(v(ia)*v(eq)*(1+v(pa))/2 + v(ib)*(1-v(eq))*(1+v(pb))/2)
Boqp oqp 0 v = v(vdda) - {rl}*(v(ia)*(1-v(eq))*(1-v(pa))/2 + v(ib)*v(eq)*(1-v(pb))/2)
Boqm oqm 0 v = v(vdda) - {rl}*(v(ia)*(1-v(eq))*(1+v(pa))/2 + v(ib)*v(eq)*(1+v(pb))/2)
Bbip bbip 0 v = v(oip) - {vgs}
Bbim bbim 0 v = v(oim) - {vgs}
Bbqp bbqp 0 v = v(oqp) - {vgs}
Bbqm bbqm 0 v = v(oqm) - {vgs}
.control
set num_threads=1
dc Vsw 0 511 1
let tag_code = v(p)
let tag_i = v(ti)
let tag_q = v(tq)
set filetype=ascii
write static_ascii.raw tag_code tag_i tag_q bbip bbim bbqp bbqm oip oim oqp oqm vdda
set filetype=binary
write static_binary.raw tag_code tag_i tag_q bbip bbim bbqp bbqm oip oim oqp oqm vdda
* a sweep that ends one state early: a well-formed file with a consistent point count
dc Vsw 0 510 1
let tag_code = v(p)
let tag_i = v(ti)
let tag_q = v(tq)
write static_short.raw tag_code tag_i tag_q bbip bbim bbqp bbqm oip oim oqp oqm vdda
.endc
.end
