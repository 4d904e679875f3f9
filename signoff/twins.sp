* Output levels of the minimum-width twins at each input state, in percent of vdd from the rail that X = A ^ B names
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0 4.95n 0 5n {vdd} 9.95n {vdd} 10n 0 14.95n 0 15n {vdd})
VB b 0 PWL(0 0 9.95n 0 10n {vdd})

* states 00, 10, 01, 11, each held for 5 ns and read at its end
XSMW a b 0 0 vpwr vpwr xsmw odrel_strict__xor2_1_mw
XRMW a b 0 0 vpwr vpwr xrmw odrel_relaxed__xor2_1_mw
XSMW42 a b 0 0 vpwr vpwr xsmw42 odrel_strict__xor2_1_mw42
XRMW42 a b 0 0 vpwr vpwr xrmw42 odrel_relaxed__xor2_1_mw42

* 10 fF on each output, about four hd inverter inputs
CSMW xsmw 0 10f
CRMW xrmw 0 10f
CSMW42 xsmw42 0 10f
CRMW42 xrmw42 0 10f

.tran 10p 20n

.meas tran smw_00 find v(xsmw) at=4.9n
.meas tran smw_10 find v(xsmw) at=9.9n
.meas tran smw_01 find v(xsmw) at=14.9n
.meas tran smw_11 find v(xsmw) at=19.9n
.meas tran strict_mw_low_pct param='100*max(abs(smw_00), abs(smw_11))/vdd'
.meas tran strict_mw_high_pct param='100*max(abs(vdd-smw_10), abs(vdd-smw_01))/vdd'

.meas tran rmw_00 find v(xrmw) at=4.9n
.meas tran rmw_10 find v(xrmw) at=9.9n
.meas tran rmw_01 find v(xrmw) at=14.9n
.meas tran rmw_11 find v(xrmw) at=19.9n
.meas tran relaxed_mw_low_pct param='100*max(abs(rmw_00), abs(rmw_11))/vdd'
.meas tran relaxed_mw_high_pct param='100*max(abs(vdd-rmw_10), abs(vdd-rmw_01))/vdd'

.meas tran smw42_00 find v(xsmw42) at=4.9n
.meas tran smw42_10 find v(xsmw42) at=9.9n
.meas tran smw42_01 find v(xsmw42) at=14.9n
.meas tran smw42_11 find v(xsmw42) at=19.9n
.meas tran strict_mw42_low_pct param='100*max(abs(smw42_00), abs(smw42_11))/vdd'
.meas tran strict_mw42_high_pct param='100*max(abs(vdd-smw42_10), abs(vdd-smw42_01))/vdd'

.meas tran rmw42_00 find v(xrmw42) at=4.9n
.meas tran rmw42_10 find v(xrmw42) at=9.9n
.meas tran rmw42_01 find v(xrmw42) at=14.9n
.meas tran rmw42_11 find v(xrmw42) at=19.9n
.meas tran relaxed_mw42_low_pct param='100*max(abs(rmw42_00), abs(rmw42_11))/vdd'
.meas tran relaxed_mw42_high_pct param='100*max(abs(vdd-rmw42_10), abs(vdd-rmw42_01))/vdd'

.end
