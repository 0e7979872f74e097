comparator delay, supply current, headroom and swing
.include ../cells/comparator.spice

vsupply vin 0 {vdd}
vref vref 0 1.2
ibias 0 ibias dc 2u
rbias ibias 0 10meg

* divider tap behind its source resistance, 1.15 to 1.21 V, then 1.25 to 1.19 V
vstep source 0 dc 1.2 pwl(0 1.15 1u 1.15 1.001u 1.21 4u 1.21 4.001u 1.25 7u 1.25 7.001u 1.19 10u 1.19)
rsource source vfb 400k
cfb vfb 0 1p

xdut vfb vref ibias cmp vin 0 comparator
cload cmp 0 10f

.control
* headroom at balance, against each device's own vdsat
op
let vdsat_fb = @m.xdut.xin_fb.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ref = @m.xdut.xin_ref.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_tail = @m.xdut.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_tail2 = @m.xdut.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
if vdsat_tail2 > vdsat_tail
  let vdsat_tail = vdsat_tail2
end
let vds_fb = v(xdut.mirror) - v(xdut.tail)
let vds_ref = v(xdut.stage1) - v(xdut.tail)
let sat_margin_fb_mv = (vds_fb - vdsat_fb) * 1e3
let sat_margin_ref_mv = (vds_ref - vdsat_ref) * 1e3
let sat_margin_pair_mv = sat_margin_fb_mv
if sat_margin_ref_mv < sat_margin_pair_mv
  let sat_margin_pair_mv = sat_margin_ref_mv
end
let sat_margin_tail_mv = (v(xdut.tail) - vdsat_tail) * 1e3
let vdsat_pair_mv = vdsat_fb * 1e3
let vdsat_tail_mv = vdsat_tail * 1e3
print vdsat_pair_mv vdsat_tail_mv
let half = v(vin) / 2
set half = $&half
set sat_pair = $&sat_margin_pair_mv
set sat_tail = $&sat_margin_tail_mv

* systematic trip point
dc vstep 1.17 1.23 20u
meas dc vtrip when v(cmp)=$half cross=1 > meas.txt
let offset_uv = (vtrip - 1.2) * 1e6
set offset = $&offset_uv

* step response
tran 0.2n 10u
meas tran trip_rise trig v(vfb) val=1.2 rise=1 targ v(cmp) val=$half rise=1 >> meas.txt
meas tran trip_fall trig v(vfb) val=1.2 fall=1 targ v(cmp) val=$half fall=1 >> meas.txt
meas tran supply_high avg i(vsupply) from=3.5u to=4u >> meas.txt
meas tran supply_low avg i(vsupply) from=9.5u to=10u >> meas.txt
meas tran out_high avg v(cmp) from=3.5u to=4u >> meas.txt
meas tran out_low avg v(cmp) from=9.5u to=10u >> meas.txt
let delay_rise_ns = trip_rise * 1e9
let delay_fall_ns = trip_fall * 1e9
let ivin_high_ua = -supply_high * 1e6
let ivin_low_ua = -supply_low * 1e6
let ivin_ua = ivin_high_ua
if ivin_low_ua > ivin_ua
  let ivin_ua = ivin_low_ua
end
let cmp_high_v = out_high
let cmp_low_v = out_low

print delay_rise_ns delay_fall_ns ivin_ua ivin_high_ua ivin_low_ua
print cmp_high_v cmp_low_v
echo "sat_margin_pair_mv = $sat_pair"
echo "sat_margin_tail_mv = $sat_tail"
echo "offset_uv = $offset"
.endc
.end
