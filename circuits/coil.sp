.subckt coil a b gnd outer=100 turns=2 width=4 space=2 lscale=1
* square topmetal2 spiral, sizes in um
.param q=12 fq=35g

* modified wheeler inductance of a square spiral, and its inverse for a resized outer edge
.param k1=2.34 k2=2.75 mu={4e-7*3.14159265}
.param span={2*turns*width+2*(turns-1)*space}
.param drawn={k1*mu*turns*turns*(2*outer-span)*(2*outer-span)*1e-6/(2*(2*outer-span+k2*span))}
.param ls={lscale*drawn}
.param cw={2*ls/(k1*mu*turns*turns*1e-6)}
.param sum={(cw+sqrt(cw*cw+4*cw*k2*span))/2}
.param side={(sum+span)/2} inner={side-span} trace={2*turns*sum}

* oxide capacitance from the kit's magic extraction values, area plus the outer and inner edges
* the edges between turns shield each other, so they are left out
.param careal=3.233e-18 cedge=31.175e-18
.param cox={(careal*trace*width+cedge*4*(side+inner))/2}

* substrate at 2 s/m and er 11.9, as in the kit's openems stack-up
* spreading resistance of a disc of the coil's area on a half-space, split over the two ends
* csub follows from the substrate's relaxation time, so rsub*csub = rho*eps
.param rho=0.5 epssi={11.9*8.854e-12}
.param rsub={2*rho/(4*side*1e-6/sqrt(3.14159265))}
.param csub={epssi*rho/rsub}

* series r for a q of 12 at 35 ghz from y11, so the substrate branch at port a is counted
.param wq={2*3.14159265*fq}
.param gsub={1/rsub} bsub={wq*csub}
.param rt={gsub/(gsub*gsub+bsub*bsub)} xt={bsub/(gsub*gsub+bsub*bsub)+1/(wq*cox)}
.param gp={rt/(rt*rt+xt*xt)} bp={xt/(rt*rt+xt*xt)}
.param kq={bp+q*gp} xl={wq*ls}
.param rseries={(sqrt(q*q-4*kq*(kq*xl*xl-xl))-q)/(2*kq)}

lseries a mid {ls}
rseries mid b {rseries}
coxa a suba {cox}
rsuba suba gnd {rsub}
csuba suba gnd {csub}
coxb b subb {cox}
rsubb subb gnd {rsub}
csubb subb gnd {csub}
.ends
