.subckt atrestboost_core vdd vss inp inn sensep sensen out ibias speed
xbias vdd vss ibias speed boost nb pb ncas pcas nsense psense nab pab unbiased atrestboost_bias
xgm vdd vss inp inn nb pb ncas pcas gp gn atrestboost_gm
xoutput vdd vss gp gn out nab pab unbiased atrestboost_output
xmcs vdd vss sensep sensen nsense psense flagp flagn atrestboost_mcs
xfcs vdd vss flagp flagn nsense psense boost atrestboost_fcs

.ends
