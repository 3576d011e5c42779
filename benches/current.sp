* ruddytherm analog supply current, converting and in power-down
.param pd_time=5u sleep_time=205u
.include whole_circuit.inc

* the window while converting holds ten whole cycles after the wake-up
.meas tran supply_active avg i(vdda) from=100u to=200u
.meas tran active_ua param='-supply_active * 1e6'

* power-down with the clock still running
.meas tran supply_down avg i(vdda) from=305u to=405u
.meas tran powerdown_ua param='-supply_down * 1e6'

.control
set num_threads=1
save i(vdda)
tran 10n 405u uic
.endc
.end
