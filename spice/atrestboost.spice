.subckt atrestboost vdd vss inp inn out ibias speed
xcore vdd vss inp inn inp inn out ibias speed atrestboost_core
.ends
