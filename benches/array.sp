* array.sp   passband gain of the biquad on the drawn array
* ---------------------------------------------------------------------------
* Biquad, bias regulator and DAC
* ---------------------------------------------------------------------------
* Only the array is drawn. The bias blocks and C1 and C2 are schematics.
.include "$ROOT/cells/inv_unit.spice"
.include "$ROOT/cells/idac6.spice"
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/biquad.spice"

vsup  vdd  0 {vdd}

* reference current, drawn out of the pin
biptat iptat 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat),0)/0.025))

* reset code 32
vc5 d5 0 {vdd}
rc5 d5 code5 1k
rc4 0  code4 1k
rc3 0  code3 1k
rc2 0  code2 1k
rc1 0  code1 1k
rc0 0  code0 1k

* driving stage
* The inputs are held at vcm by a buffer, with the test signal split
* evenly between the two sides.
edrv  drv  0   vcm 0 1
vsigp dp   drv dc 0 ac 0.5
vsigm dm   drv dc 0 ac 0.5 180
rinp  dp   inp 1k
rinm  dm   inm 1k

* blocks and their loads
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
xreg  idac itail vcm vddf vddf vdd 0 bias_reg
xbq   inp inm outp outm rep_inp rep_inm rep_outp rep_outm 0 vddf 0 biquad
cvcm  vcm  0 0.5p
coutp outp 0 0.2p
coutm outm 0 0.2p

* calibration replica, parked
* Gates at vddf, as the parking switches hold them while the filter runs,
* so the replica's nmos holds its outputs at vss.
rparkp rep_inp vddf 1k
rparkm rep_inm vddf 1k

* ---------------------------------------------------------------------------
* Gain at 1 kHz
* ---------------------------------------------------------------------------
.control
option numdgt = 7
ac dec 10 100 10k
let out = db(v(outp) - v(outm))
meas ac gain_1k_db find out at=1k
print gain_1k_db
.endc
.end
