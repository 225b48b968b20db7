* Budrift char/si: 11-stage SI ring (bias cell on its own supply VDDB, ring
* stages on VDDSI) beside an 11-stage ring of the kit's sg13g2_inv_1 (own
* supply VDDC) with a load capacitor CL per node tuned to equal frequency.
* Both rings run in the same transient. A one-shot current kick starts each.
.lib cornerMOSlv.lib $LIB
.temp $TEMP
.include $INCLUDE
.include $STDCELL
VDDB vddb 0 $VDD
VDDSI vddsi 0 $VDD
VDDC vddc 0 $VDD
$BIAS
$SIRING
$CMOSRING
IKS 0 s1 PULSE(0 $I0 0.1n 20p 20p 0.2n 1)
IKC 0 c1 PULSE(0 200u 0.1n 20p 20p 0.1n 1)
.tran 1p $TSTOP 0 4p
.control
run
wrdata $OUT i(VDDSI) i(VDDC) v(s1) v(c1)
.endc
.end
