.subckt supply_rail vcc vr1 vr2 vr3 gnd scale=1
* topmetal2 star over the core from the vcc pin to the three choke-return pins, sizes in um
* the arms to vr1 and vr3 run along the top edge, then down; the arm to vr2 runs straight down

* pin centres of the drawn dunkar_core, from its gds labels; the vcc pin sits above vr2
.param xvcc=334.75 yvcc=261.43
.param xvr1=165.25 xvr2=334.75 xvr3=513.75 yvr=3.25

.param left={scale*(xvcc-xvr1)} right={scale*(xvr3-xvcc)} drop={scale*(yvcc-yvr)}
.param pitch1={scale*(xvr2-xvr1)} pitch3={scale*(xvr3-xvr2)}

* grover's mutual inductances of two parallel bars of equal length side by side, and of two bars end
* to end on one line
.func mside(l, d) {2e-13*l*(ln(l/d+sqrt(1+l*l/(d*d)))-sqrt(1+d*d/(l*l))+d/l)}
.func mline(a, b) {1e-13*((a+b)*ln(a+b)-a*ln(a)-b*ln(b))}

* arm to vr1
xl1h vcc h1 gnd tm2_line l1={left} lshared={mline(left, right)/0.9}
xm13h h1 c1 h3 vcc tm2_mutual m={mline(left, right)}
xl1v c1 d1 gnd tm2_line l1={drop} lshared={(mside(drop, pitch1)+mside(drop, pitch1+pitch3))/0.9}
xm12 d1 e1 d2 e2 tm2_mutual m={mside(drop, pitch1)}
xm13 e1 vr1 d3 e3 tm2_mutual m={mside(drop, pitch1+pitch3)}

* arm to vr2
xl2v vcc d2 gnd tm2_line l1={drop} lshared={(mside(drop, pitch1)+mside(drop, pitch3))/0.9}
xm23 e2 vr2 e3 vr3 tm2_mutual m={mside(drop, pitch3)}

* arm to vr3, its top run written from the corner inwards so the coupling to the arm to vr1 is positive
xl3h c3 h3 gnd tm2_line l1={right} lshared={mline(left, right)/0.9}
xl3v c3 d3 gnd tm2_line l1={drop} lshared={(mside(drop, pitch1+pitch3)+mside(drop, pitch3))/0.9}

* over the core a run sees the core's metal rather than the substrate; five times the runs' capacitance
* moved the sparam and stability figures by 0.02 db or less at tt, ss_hot and ff_cold, so the estimate stands
.ends
