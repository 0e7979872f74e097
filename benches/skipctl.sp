skipctl testbench: skip-mode clock gate
.include ../cells/skipctl.spice

* as in the whole-circuit fixture: 1 fF from every node to ground stands in for the wiring and
* junctions that the kit's standard-cell netlists leave out
.option cshunt=1e-15
.param vdd=1.8

* supply and clock
vvin vin 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 1k

* control inputs
* each pwl is a 0/1 schedule scaled to the supply, and rising CLK crosses mid-swing at 0.5 ns + k*100 ns
* CMP and EN steps are placed 2 or 3 ns either side of an edge, except the last EN release and the last
* two CMP steps, which land on an edge to exercise the flops' setup and recovery windows
ven en_level 0 pwl(0n 0 49n 0 50n 1 2529.5n 1 2530.5n 0 2697n 0 2698n 1 2959.5n 1 2960.5n 0 3103n 0 3104n 1
+ 3419.5n 1 3420.5n 0 3500n 0 3501n 1)
vregdis regdis_level 0 pwl(0n 0 1748.25n 0 1748.75n 1 2202.25n 1 2202.75n 0)
vcmp cmp_level 0 pwl(0n 0 498.25n 0 498.75n 1 602.25n 1 602.75n 0 748.25n 0 748.75n 1 852.25n 1 852.75n 0
+ 910.25n 0 910.75n 1 940.25n 1 940.75n 0 970.25n 0 970.75n 1 1020.25n 1 1020.75n 0 1198.25n 0 1198.75n 1
+ 1552.25n 1 1552.75n 0 1648.25n 0 1648.75n 1 2398.25n 1 2398.75n 0 3900.25n 0 3900.75n 1 4050.25n 1 4050.75n 0)
een en_source 0 en_level 0 {vdd}
eregdis regdis_source 0 regdis_level 0 {vdd}
ecmp cmp_source 0 cmp_level 0 {vdd}

* source resistance
* without it the ideal sources' branch currents step at every pwl corner, and ngspice can stall
* there with a timestep too small
ren en_source en 100
rregdis regdis_source regdis 100
rcmp cmp_source cmp 100

* device and loads
xdut clk en regdis cmp clkg skip vin 0 skipctl
cclkg clkg 0 20f
cskip skip 0 10f

* the step is capped at 50 ps because 200 ps steps let a slave latch flip falsely at the fast corners
.tran 0.01n 4300n 0 0.05n

.control
run

* expected edges in the 50 ns window centred on each CLK edge (0.5 ns + j*50 ns), 9 where either answer is legal
compose clkg_expected values 0 0 0 0 1 1 1 1 1 1 0 0 0 1 1 0 0 0 1 1 0 1 1 1 0 0 0 0 0 0 0 0 1 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 0 0 1 1 2 0 0 0 9 9 1 1 1 1 9 0 0 9 1 1 1 1
compose skip_expected values 0 0 0 0 0 0 0 0 0 0 1 0 0 1 0 1 0 0 1 0 1 1 0 0 1 0 0 0 0 0 0 0 1 1 0 1 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 9 9 0 9 9 0 0 0

* mid-swing crossings
let mid = 0.5*vecmax(v(vin))
let n = length(time)
let t_after = time[1,n-1]
let t_before = time[0,n-2]
let step_time = t_after - t_before

let clk_now = v(clk)
let clk_high = clk_now gt mid
let clk_cross = abs(clk_high[1,n-1] - clk_high[0,n-2])
let clk_step = clk_now[1,n-1] - clk_now[0,n-2]
let clk_time = t_before + (mid - clk_now[0,n-2])/(clk_step + (clk_step eq 0))*step_time

let clkg_now = v(clkg)
let clkg_high = clkg_now gt mid
let clkg_cross = abs(clkg_high[1,n-1] - clkg_high[0,n-2])
let clkg_step = clkg_now[1,n-1] - clkg_now[0,n-2]
let clkg_time = t_before + (mid - clkg_now[0,n-2])/(clkg_step + (clkg_step eq 0))*step_time

let skip_high = v(skip) gt mid
let skip_cross = abs(skip_high[1,n-1] - skip_high[0,n-2])

* edge counts, delay and half-periods per window
* only CLKG edges within 5 ns of a CLK edge count for the delay and half-periods, since an
* asynchronous EN fall is allowed to cut a phase short
let errors = 0
let delay = 0
let half = 1
let last = -1
let j = 0
dowhile j lt length(clkg_expected)
  let centre = 0.5e-9 + 50e-9*j
  let window = (t_after ge centre - 25e-9) and (t_after lt centre + 25e-9)
  let clkg_count = mean(clkg_cross*window)*(n - 1)
  let skip_count = mean(skip_cross*window)*(n - 1)
  if clkg_expected[j] lt 9
    if abs(clkg_count - clkg_expected[j]) gt 0.5
      let errors = errors + 1
    end
  end
  if skip_expected[j] lt 9
    if abs(skip_count - skip_expected[j]) gt 0.5
      let errors = errors + 1
    end
  end
  let edge_time = -1
  if abs(clkg_count - 1) lt 0.5
    let edge_time = mean(clkg_time*clkg_cross*window)*(n - 1)
    let clk_edge = mean(clk_time*clk_cross*window)*(n - 1)
    let lag = edge_time - clk_edge
    if (lag gt 0) and (lag lt 5e-9)
      if lag gt delay
        let delay = lag
      end
      if (last gt 0) and (edge_time - last lt half)
        let half = edge_time - last
      end
    else
      let edge_time = -1
    end
  end
  if clkg_count gt 0.5
    let last = edge_time
  end
  let j = j + 1
end

* supply current over four whole periods with REGDIS high
let window = (t_after ge 1800e-9) and (t_after lt 2200e-9)
let charge = mean(-0.5*(i(vvin)[1,n-1] + i(vvin)[0,n-2])*step_time*window)*(n - 1)

let clk_to_clkg_ns = delay*1e9
let clkg_min_half_ns = half*1e9
let ivin_ua = charge/400e-9*1e6
echo "clk_to_clkg_ns = $&clk_to_clkg_ns"
echo "clkg_min_half_ns = $&clkg_min_half_ns"
echo "function_errors = $&errors"
echo "ivin_ua = $&ivin_ua"
.endc

.end
