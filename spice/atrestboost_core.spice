.subckt atrestboost_core vdd vss inp inn sensep sensen out ibias speed
xbias vdd vss ibias speed boost nb pb ncas pcas nsense psense nab pab unbiased atrestboost_bias
xgm vdd vss inp inn nb pb ncas pcas gp gn atrestboost_gm
xoutput vdd vss gp gn out nab pab unbiased atrestboost_output
xmcs vdd vss sensep sensen nsense psense flagp flagn atrestboost_mcs
xfcs vdd vss flagp flagn nsense psense boost atrestboost_fcs

* estimated wire loads until the core is drawn
cwire_nb nb vss 10f
cwire_pb pb vss 10f
cwire_ncas ncas vss 10f
cwire_pcas pcas vss 10f
cwire_nsense nsense vss 10f
cwire_psense psense vss 10f
cwire_nab nab vss 10f
cwire_pab pab vss 10f
cwire_boost boost vss 10f
cwire_unbiased unbiased vss 10f
cwire_gp gp vss 20f
cwire_gn gn vss 20f
cwire_flagp flagp vss 20f
cwire_flagn flagn vss 20f
cwire_inp inp vss 50f
cwire_inn inn vss 50f
cwire_sensep sensep vss 50f
cwire_sensen sensen vss 50f
cwire_out out vss 50f
.ends
