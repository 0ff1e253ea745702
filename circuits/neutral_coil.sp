.subckt neutral_coil b1 nt1 gnd lscale=1 leads=1
* the coil stands in the floorplan's second row, so its leads run past the first row
xneut_a b1 n1 gnd tm2_line l1=68.5 width=3 scale={leads} $ b1 (87.75, 1.50) to neut (87.75, -67.00)
xln n1 n2 gnd coil outer=82 turns=3 width=3 lscale={lscale} $ 1.2 nh, with its leads in series with xrn and xcn in the core
xneut_b nt1 n3 gnd tm2_line l1=68.1 width=3 scale={leads} $ nt1 (94.50, 1.10) to neut (94.50, -67.00)
* mag at 34 ghz still rises with l here and k stays above 1.2, so the largest coil of three turns
* whose self-resonance stays above 60 ghz is used

* the branch's topmetal1 run inside the core, from the branch resistor at x 94.5 to the cap's bottom plate near
* x 120 under the emitter and collector straps; extraction has its capacitance, so only its inductance and loss
xrun n3 n2 gnd tm2_line l1=25.5 width=2 thickness=2 rsheet=0.018 cap=0 scale={leads}
.ends
