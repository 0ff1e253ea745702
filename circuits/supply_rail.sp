.subckt supply_rail vcc vr1 vr2 vr3 gnd scale=1
* topmetal2 star over the core from the vcc pin to the three choke-return pins, sizes in um
* the arms to vr1 and vr3 run along the top edge, then down; the arm to vr2 runs straight down

* pin centres of the drawn dunkar_core, from its gds labels; the vcc pin sits above vr2
.param xvcc=334.75 yvcc=261.43
.param xvr1=165.25 xvr2=334.75 xvr3=513.75 yvr=3.25
.param width=6 thickness=3 rsheet=0.011
.param careal=3.233e-18 cedge=31.175e-18

.param left={scale*(xvcc-xvr1)} right={scale*(xvr3-xvcc)} drop={scale*(yvcc-yvr)}
.param pitch1={scale*(xvr2-xvr1)} pitch3={scale*(xvr3-xvr2)}

* grover's partial inductances: a bar, two parallel bars of equal length side by side,
* and two bars end to end on one line
.func lbar(l) {2e-13*l*(ln(2*l/(width+thickness))+0.5+0.2235*(width+thickness)/l)}
.func mside(l, d) {2e-13*l*(ln(l/d+sqrt(1+l*l/(d*d)))-sqrt(1+d*d/(l*l))+d/l)}
.func mline(a, b) {1e-13*((a+b)*ln(a+b)-a*ln(a)-b*ln(b))}
.func rbar(l) {rsheet*l/width}
.func cbar(l) {careal*l*width+cedge*2*l}

* arm to vr1
l1h vcc n1h {lbar(left)}
r1h n1h c1 {rbar(left)}
l1v c1 n1v {lbar(drop)}
r1v n1v vr1 {rbar(drop)}

* arm to vr2
l2v vcc n2v {lbar(drop)}
r2v n2v vr2 {rbar(drop)}

* arm to vr3, its top run written from the corner inwards so the coupling to l1h is positive
l3h c3 n3h {lbar(right)}
r3h n3h vcc {rbar(right)}
l3v c3 n3v {lbar(drop)}
r3v n3v vr3 {rbar(drop)}

* the three drops carry their current the same way
k12 l1v l2v {mside(drop, pitch1)/lbar(drop)}
k23 l2v l3v {mside(drop, pitch3)/lbar(drop)}
k13 l1v l3v {mside(drop, pitch1+pitch3)/lbar(drop)}
k1h3h l1h l3h {mline(left, right)/sqrt(lbar(left)*lbar(right))}

* each run's capacitance to the substrate, half at each end
* over the core a run sees the core's metal rather than the substrate; five times these values moved
* the sparam and stability figures by 0.02 db or less at tt, ss_hot and ff_cold, so the estimate stands
chub vcc gnd {(cbar(left)+cbar(drop)+cbar(right))/2}
cc1 c1 gnd {(cbar(left)+cbar(drop))/2}
cc3 c3 gnd {(cbar(right)+cbar(drop))/2}
cvr1 vr1 gnd {cbar(drop)/2}
cvr2 vr2 gnd {cbar(drop)/2}
cvr3 vr3 gnd {cbar(drop)/2}
.ends
