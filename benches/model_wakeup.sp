stadac model bench, reference loop wake-up from power-down at code 255

.include fixture.sp
.include ../cells/stadac_core.sp

* POWER-DOWN
* Falls at 0.2 us. The driver inputs hold code 255 throughout, so no clock runs and the sum of both outputs gives
* the array's current whatever the steering.
vpd pd_source 0 pwl(0 {dvdd} 0.2u {dvdd} 0.2002u 0)
rpd pd_source pd 1k

* CODE 255 AT THE DRIVER INPUTS
vq q 0 {dvdd}
vqb qb 0 0

* MACRO CORE
xdut avdd dvdd vss pd vref q q q q q q q
+ q q q q q q q q q q q q
+ q qb qb qb qb qb qb qb qb qb qb qb
+ qb qb qb qb qb qb qb qb qb ioutp ioutn stadac_core

.option klu reltol=3e-3

.control
set num_threads=1
save v(ioutp) v(ioutn) v(pd)
tran 10n 3.2u
wrdata wakeup.txt v(ioutp) v(ioutn) v(pd)
rusage totiter totaltime
.endc
.end
