tahr_ldo supply rejection
.include spice/ldo_core.spice

.param iload=10m cload=100p plot=0
.csparam plots={plot}

* supply with the small signal on it
Vin vin 0 dc {vdd} ac 1
Vref vref_src 0 0.5
Rref vref_src vref 10k

* core with both loops closed
Xdut vin 0 vout vref vin vin vin fb fb sns sns ldo_core
Cload vout 0 {cload}
Iload vout 0 {iload}

.control
save v(vout)

* operating point
op
let level = v(vout)
echo "vout_v = $&level"

* VOUT against VIN
ac dec 20 10 100meg
let psr = db(v(vout))
meas ac psr_10hz_db find psr at=10
meas ac psr_100k_db find psr at=100k
meas ac psr_1m_db find psr at=1meg
meas ac psr_peak_db max psr

* curve for plots, only when asked
if plots gt 0
  set wr_singlescale
  set wr_vecnames
  wrdata psr.data psr
end
.endc
.end
