* The whole top level in its fixture: the analog channel, the Schmitt-trigger pins and the routed logic.

.include $ROOT/benches/fixture.inc

xdut rf_in lo_p lo_n ibias gain1 gain0 test strobe reset_n cal i_p i_n q_p q_n vdd 0 downconverter
