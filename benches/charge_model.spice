* Charge on a floating gate, for the charge overlay of the benches
* beta sets the nominal write's ramp near 2 V/ms; area is Mtun's gate, 2 x 2 um
.model cell_charge fgcharge beta=6.0e-9 alpha=1.0 vinj=0.25 area=4e-12
