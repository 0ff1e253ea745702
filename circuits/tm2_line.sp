.subckt tm2_line a b gnd l1=0 l2=0 l3=0 width=6 thickness=3 rsheet=0.011 cap=1 scale=1 lshared=0
* a topmetal2 run of up to three straight segments at right angles, sizes in um
.param careal=3.233e-18 cedge=31.175e-18

* grover's partial self inductance of a bar; segments at right angles have no mutual inductance, and lshared is
* carried by tm2_mutual elements in series with the run
.func lbar(l) {l > 0 ? 2e-13*l*(ln(2*l/(width+thickness))+0.5+0.2235*(width+thickness)/l) : 0}
.param length={scale*(l1+l2+l3)}
.param ls={lbar(scale*l1)+lbar(scale*l2)+lbar(scale*l3)-lshared}

* resistance at 35 ghz, the current crowded into one skin depth around the section; a run of no length keeps
* 0.1 mohm, because a smaller resistor spoils the solver's precision on its neighbours
.param rho={rsheet*thickness*1e-6} fskin=35g
.param skin={sqrt(rho/(3.14159265*fskin*4e-7*3.14159265))*1e6}
.param rs={max(rsheet*length/width*max(1, width*thickness/(2*(width+thickness)*skin)), 0.1m)}

* capacitance to the substrate from the kit's magic extraction values, half at each end
.param cs={cap*(careal*length*width+cedge*2*length)}

lline a mid {ls}
rline mid b {rs}
ca a gnd {cs/2}
cb b gnd {cs/2}
.ends
