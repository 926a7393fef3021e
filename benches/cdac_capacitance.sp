sar_cdac capacitance at the top plate

.include ../spice/sar_cdac.spice

* bottom plates held at VCM, top plate driven by a 1 V AC source
* The top plate sits at mid-supply. The MIM model has no voltage coefficient, so the bias
* does not move the reading.
vcm vcm 0 0.9
vtop top 0 dc {vdd/2} ac 1
xdut top vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm sar_cdac

.control
ac lin 1 1meg 1meg
let top_pf = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e12
print top_pf
.endc

.end
