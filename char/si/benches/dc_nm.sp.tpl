* Budrift char/si: DC transfer of an SI gate driven by a current input
* (thesis sec. 3.2, fig. 3.8). IIN forces the input current into IN; each
* output drives the input of an identical stage (which drives another one,
* terminated by a diode) through a 0 V ammeter VMk, so I_OUT is the current
* that flows into the next stage's input pin. Bound by pin name by run.py.
.lib cornerMOSlv.lib $LIB
.temp $TEMP
.include $INCLUDE
.option gmin=1e-15 abstol=1e-14
VDD vdd 0 $VDD
* bias: reference current(s) drawn out of the bias line(s)
$BIAS
IIN 0 in 0
$XDUT
$LOADS
.control
dc IIN $SWEEP
wrdata $OUT $SAVE
.endc
.end
