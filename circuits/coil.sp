.subckt coil a b gnd l=0.3n
.param q=12 fq=35g
.param cox=2f csub=2f rsub=100
* estimated for a topmetal2 spiral of 0.1 to 3 nh, small enough that a q of 12 stays reachable at 3 nh

* series r for a q of 12 at 35 ghz from y11, so the substrate branch at port a is counted
.param wq={2*3.14159265*fq}
.param gsub={1/rsub} bsub={wq*csub}
.param rt={gsub/(gsub*gsub+bsub*bsub)} xt={bsub/(gsub*gsub+bsub*bsub)+1/(wq*cox)}
.param gp={rt/(rt*rt+xt*xt)} bp={xt/(rt*rt+xt*xt)}
.param kq={bp+q*gp} xl={wq*l}
.param rseries={(sqrt(q*q-4*kq*(kq*xl*xl-xl))-q)/(2*kq)}

ls a mid {l}
rs mid b {rseries}
coxa a suba {cox}
rsuba suba gnd {rsub}
csuba suba gnd {csub}
coxb b subb {cox}
rsubb subb gnd {rsub}
csubb subb gnd {csub}
.ends
