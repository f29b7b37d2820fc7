* lumped_inductor: spiral stand-in with a stated Q at fo and a DC resistance
* ------------------------------------------------------------------------
* lumped_inductor.sp
* Lumped tank and choke inductor model
* ------------------------------------------------------------------------
* The loss resistor rac is bypassed at DC by lbypass (20 L), so only rdc
* carries the bias current. rac is the root of the quadratic that makes
* the impedance at fo have exactly Im/Re = q with rdc included.
.subckt lumped_inductor a b l=1n q=4 fo=8.7g rdc_per_nh=0.5

* ---------------------------------------------------------------- loss at fo
.param xmain  = {2*3.141592653589793*fo*l}
.param xby    = {20*xmain}
.param rdc    = {rdc_per_nh*l*1e9}
.param qa     = {q*rdc - xmain - xby}
.param qb     = {q*xby*xby}
.param qc     = {(q*rdc - xmain)*xby*xby}
.param rac    = {(-qb + sqrt(qb*qb - 4*qa*qc))/(2*qa)}

* ---------------------------------------------------------------- branch
lmain   a  n1 {l}
rac     n1 n2 {rac}
lbypass n1 n2 {20*l}
rdc     n2 b  {rdc}
.ends lumped_inductor
