strongarm: decisions at 1 mV, regeneration time and idle current
* ---------------------------------------------------------------------------
* strongarm.sp   comparator decisions, regeneration and idle current
* ---------------------------------------------------------------------------
.param vcm    = 0.55
.param dv     = 0.5m
.param cycles = 10
.csparam cycles = {cycles}

* ---------------------------------------------------------------------------
* Supply and strobe
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* The strobe falls at every whole microsecond up to {cycles} us and is then
* held high, so the idle current is read from the same transient.
vclock  strobe_clock  0 pulse({vdd} 0 1u 2n 2n 498n 1u)
bstrobe strobe_source 0 v = time < ({cycles} + 0.75) * 1u ? v(strobe_clock) : {vdd}
rstrobe strobe_source strobe 1k

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* +1 mV at odd falls and -1 mV at even ones, changed mid-reset.
vinp inp_source 0 pulse({vcm + dv} {vcm - dv} 1.75u 2n 2n 998n 2u)
vinm inm_source 0 pulse({vcm - dv} {vcm + dv} 1.75u 2n 2n 998n 2u)
rinp inp_source inp 1k
rinm inm_source inm 1k

* ---------------------------------------------------------------------------
* Comparator and load
* ---------------------------------------------------------------------------
xcomparator inp inm strobe comp vdd 0 strongarm
xload comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd strobe comp inp inm vsupply#branch
tran 0.2n 20u

* decisions and regeneration
let half = v(vdd)[0] / 2
let regen_max = 0
let wrong = 0
let cycle = 1
while cycle <= cycles
    meas tran t_fall when v(strobe)=$&half fall=$&cycle
    let t_sample = t_fall + 900n
    meas tran level find v(comp) at=$&t_sample
    let decision = level gt half
    let expected = cycle % 2
    echo "decision_$&cycle = $&decision"
    if decision ne expected
        let wrong = wrong + 1
    end

    let t_comp = 0
    meas tran t_comp when v(comp)=$&half cross=1 td=$&t_fall
    let regen = (t_comp - t_fall) * 1e9
    if regen gt 0
        if regen lt 900
            echo "regen_ns_$&cycle = $&regen"
            if regen gt regen_max
                let regen_max = regen
            end
        end
    end
    let cycle = cycle + 1
end
echo "wrong_decisions = $&wrong"
echo "regen_ns_max = $&regen_max"

* idle current with strobe held high
meas tran idd_idle avg vsupply#branch from=14u to=20u
meas tran idd_strobing avg vsupply#branch from=1u to=10u
let idle_na = -idd_idle * 1e9
let strobing_ua = -idd_strobing * 1e6
echo "idd_idle_na = $&idle_na"
echo "idd_strobing_ua = $&strobing_ua"
.endc
.end
