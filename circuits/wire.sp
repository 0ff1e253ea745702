.subckt wire a b gnd length=55 width=10
* topmetal2 strip, sizes in um
.param thickness=3 rsheet=0.011
.param careal=3.233e-18 cedge=31.175e-18
* grover's partial self inductance of a straight bar, and the kit's sheet resistance and magic capacitances
.param lbar={0.2e-9*length*1e-3*(ln(2*length/(width+thickness))+0.5+0.2235*(width+thickness)/length)}
.param rbar={rsheet*length/width}
.param cbar={careal*length*width+cedge*2*length}

lw a mid {lbar}
rw mid b {rbar}
ca a gnd {cbar/2}
cb b gnd {cbar/2}
.ends
