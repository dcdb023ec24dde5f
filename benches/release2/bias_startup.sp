* TWIBA release 2 bias start-up: the four output currents after a 10 us and a 1 ms supply ramp
* Both ramps start from 0 V with uic, so the zero-current state is offered to the core.
.param tramp=10u

* SUPPLY AND CELL
vsup vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
xdut vdd 0 ib_ota ib_cmfb ib_driver ib_rrl bias2

* LOADS
* An nfet diode on each leg, as in the blocks that take them.
vmota ib_ota load_ota 0
vmcmfb ib_cmfb load_cmfb 0
vmdriver ib_driver load_driver 0
vmrrl ib_rrl load_rrl 0
xlota load_ota load_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlcmfb load_cmfb load_cmfb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xldriver load_driver load_driver 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlrrl load_rrl load_rrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vmota) i(vmcmfb) i(vmdriver) i(vmrrl)

* Every current must end between 0.2 and 2 uA, or the run fails as a dead or runaway bias.
echo "bias_band: 2e-07 2e-06"

* FAST RAMP
tran 0.1u 610u uic
wrdata bias_ramp_1 i(vmota) i(vmcmfb) i(vmdriver) i(vmrrl)
echo "bias_ramp: 1 1e-05"

* SLOW RAMP
alterparam tramp=1m
reset
tran 0.5u 1.6m uic
wrdata bias_ramp_2 i(vmota) i(vmcmfb) i(vmdriver) i(vmrrl)
echo "bias_ramp: 2 0.001"
.endc
.end
