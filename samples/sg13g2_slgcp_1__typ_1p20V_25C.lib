library (etwave_typ_1p20V_25C__sg13g2_slgcp_1) {
delay_model : table_lookup;
time_unit : "1ns";
voltage_unit : "1V";
current_unit : "1uA";
pulling_resistance_unit : "1kohm";
leakage_power_unit : "1pW";
capacitive_load_unit (1, pf);
input_threshold_pct_rise : 50;
input_threshold_pct_fall : 50;
output_threshold_pct_rise : 50;
output_threshold_pct_fall : 50;
slew_lower_threshold_pct_rise : 20;
slew_lower_threshold_pct_fall : 20;
slew_upper_threshold_pct_rise : 80;
slew_upper_threshold_pct_fall : 80;
slew_derate_from_library : 1;
nom_process : 1;
nom_temperature : 25;
nom_voltage : 1.2;
default_max_transition : 2.5074;
default_max_capacitance : 0.3;
default_max_fanout : 8;
default_fanout_load : 1;
default_output_pin_cap : 0;
operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
process : 1;
temperature : 25;
voltage : 1.2;
}
default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
lu_table_template (etwave_delay_7x9) {
variable_1 : input_net_transition;
variable_2 : total_output_net_capacitance;
index_1 (".0186,.0966,.174,.3294,.6408,1.263,2.5074");
index_2 (".001,.0029,.0082,.0234,.039,.0648,.108,.18,.3");
}
lu_table_template (etwave_constraint_9x9) {
variable_1 : constrained_pin_transition;
variable_2 : related_pin_transition;
index_1 (".0186,.0966,.174,.3294,.51636,.85,1.263,1.8,2.5074");
index_2 (".0186,.0966,.174,.3294,.51636,.85,1.263,1.8,2.5074");
}
lu_table_template (etwave_mpw_30) {
variable_1 : constrained_pin_transition;
index_1 (".0186,.0286,.0386,.0486,.0586,.0686,.0786,.0886,.0966,.1086,.1186,.1286,.1386,.1486,.1586,.1686,.174,.1886,.1986,.2086,.2186,.2286,.2386,.2486,.3294,.51636,.85,1.263,1.8,2.5074");
}
cell (sg13g2_slgcp_1) {
area : 30.8448;
clock_gating_integrated_cell : "latch_posedge_precontrol";
dont_touch : true;
dont_use : true;
statetable ("CLK GATE SCE", "int_GATE") {
table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
}
pin (int_GATE) {
direction : "internal";
internal_node : "int_GATE";
}
pin (GCLK) {
direction : "output";
state_function : "CLK * int_GATE";
clock_gate_out_pin : true;
timing () {
related_pin : "CLK";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (etwave_delay_7x9) {
values (".0665,.0738,.0906,.1337,.177,.248,.367,.565,.896",".0924,.0997,.1165,.1597,.203,.274,.393,.592,.922",".1134,.1212,.1387,.1822,.2255,.297,.416,.614,.944",".145,.1538,.1724,.2165,.26,.331,.45,.649,.979",".1888,.1994,.2206,.266,.3096,.381,.5,.698,1.029",".2477,.261,.287,.337,.381,.4525,.571,.77,1.1",".3254,.342,.375,.4355,.483,.556,.676,.874,1.205");
}
rise_transition (etwave_delay_7x9) {
values (".01924,.02607,.0457,.1047,.1666,.2695,.442,.73,1.21",".0198,.0265,.04585,.1048,.1666,.2696,.442,.73,1.21",".02215,.02867,.0473,.1053,.1668,.2695,.442,.73,1.21",".0267,.033,.0507,.1069,.1678,.27,.442,.73,1.21",".03506,.0415,.0577,.1103,.1697,.271,.443,.73,1.21",".0477,.0552,.0716,.119,.175,.274,.445,.731,1.21",".066,.0753,.0947,.1392,.19,.284,.451,.736,1.213");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".053,.0605,.065,.068,.0727,.0815",".0562,.0658,.0718,.0758,.0823,.095",".0622,.077,.0872,.0942,.106,.1302",".0732,.103,.1257,.142,.1698,.2283",".0825,.1282,.1643,.19,.2344,.328",".0966,.1693,.2276,.2695,.341,.493",".119,.238,.3335,.402,.52,.77",".1562,.352,.51,.623,.818,1.23",".218,.543,.804,.992,1.314,2",".0781,.0861,.0908,.0939,.0986,.1076",".0815,.0915,.0976,.1017,.1082,.121",".0877,.1028,.113,.12,.1318,.156",".099,.129,.1517,.168,.1958,.2543",".1085,.1542,.1903,.2162,.2605,.354",".1227,.1954,.2537,.2956,.367,.52",".1452,.264,.3596,.428,.546,.796",".1824,.3784,.536,.65,.844,1.257",".244,.569,.83,1.018,1.34,2.025",".097,.1063,.1117,.1151,.1203,.1298",".1007,.1122,.119,.1234,.1303,.1435",".1077,.1244,.135,.1423,.1543,.1786",".1205,.1514,.1742,.1905,.218,.2766",".1304,.1767,.2128,.2387,.283,.377",".145,.218,.276,.318,.39,.542",".1677,.2866,.382,.451,.569,.819",".205,.401,.558,.672,.866,1.28",".2666,.591,.852,1.04,1.362,2.047",".124,.1362,.143,.147,.153,.1638",".1287,.143,.1513,.1563,.164,.178",".137,.1568,.1685,.1762,.1886,.2135",".1518,.185,.2084,.225,.253,.3115",".163,.2107,.247,.273,.3176,.411",".1782,.252,.311,.3526,.424,.577",".2015,.321,.4166,.485,.603,.853",".239,.435,.593,.706,.9,1.314",".301,.626,.887,1.075,1.397,2.08",".1603,.177,.186,.1914,.1993,.212",".166,.1857,.1962,.2025,.212,.228",".177,.2023,.2162,.225,.2384,.2644",".1955,.2335,.258,.2747,.303,.362",".2086,.26,.297,.323,.3676,.462",".2257,.3015,.36,.402,.474,.627",".25,.37,.466,.535,.653,.903",".288,.485,.643,.756,.95,1.364",".35,.675,.936,1.124,1.446,2.13",".2084,.2315,.244,.2513,.262,.2784",".2153,.2423,.2567,.265,.2774,.297",".2292,.2636,.2817,.2925,.3085,.337",".2536,.301,.328,.346,.375,.435",".2704,.3296,.368,.395,.44,.534",".291,.372,.432,.474,.546,.699",".318,.441,.538,.607,.725,.975",".358,.556,.714,.828,1.022,1.435",".42,.746,1.008,1.196,1.518,2.203",".271,.303,.32,.3305,.345,.367",".279,.316,.336,.348,.364,.39",".2964,.343,.368,.382,.403,.4375",".328,.391,.425,.446,.478,.54",".35,.4255,.469,.497,.544,.64",".377,.472,.534,.578,.651,.805",".411,.543,.641,.711,.83,1.08",".455,.659,.818,.933,1.128,1.54",".52,.85,1.112,1.3,1.623,2.31");
}
}
cell_fall (etwave_delay_7x9) {
values (".0545,.0607,.0746,.109,.144,.2043,.299,.456,.719",".087,.0932,.1072,.142,.1773,.2376,.332,.49,.752",".1117,.1184,.133,.1684,.2036,.264,.3586,.516,.779",".1457,.1536,.1697,.206,.241,.3015,.396,.554,.816",".19,.1995,.2184,.2565,.2916,.353,.448,.605,.867",".245,.257,.2805,.323,.359,.422,.516,.673,.935",".312,.3274,.357,.409,.448,.513,.607,.762,1.024");
}
fall_transition (etwave_delay_7x9) {
values (".0155,.0209,.0357,.0804,.1292,.2052,.332,.543,.9",".0163,.0214,.036,.0805,.1293,.205,.332,.543,.9",".0195,.02437,.038,.0812,.1295,.2053,.332,.543,.9",".02517,.0298,.04246,.0834,.1312,.2062,.3326,.543,.9",".0341,.0389,.0506,.088,.135,.2087,.3346,.544,.9",".0469,.0526,.0646,.098,.1428,.213,.337,.546,.901",".0658,.0728,.0869,.1182,.1596,.223,.342,.551,.905");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".0435,.0495,.0533,.0557,.0594,.0658",".0461,.054,.059,.0623,.0674,.0763",".0509,.0633,.0718,.0774,.0863,.1024",".0599,.0845,.1027,.1153,.1358,.174",".0675,.1048,.1338,.1548,.1895,.2504",".0791,.1386,.1878,.2207,.273,.37",".0975,.1976,.273,.3254,.411,.571",".128,.29,.414,.5,.641,.905",".181,.443,.648,.792,1.025,1.464",".0749,.0817,.0858,.0883,.0921,.0985",".0777,.0863,.0915,.0949,.1,.109",".083,.096,.1044,.11,.119,.1352",".0927,.1177,.136,.1485,.169,.207",".1005,.138,.167,.188,.2228,.284",".1123,.172,.221,.254,.306,.403",".1308,.231,.3064,.359,.444,.604",".1613,.3234,.447,.534,.675,.939",".2146,.477,.682,.825,1.059,1.497",".0963,.1051,.1101,.1132,.1176,.1247",".0998,.1104,.1165,.1203,.126,.1354",".1062,.121,.1302,.136,.1453,.1618",".1172,.1437,.162,.175,.1954,.2335",".1258,.1643,.1933,.2142,.249,.31",".1381,.198,.2473,.2803,.3324,.43",".157,.257,.333,.385,.47,.63",".1875,.35,.473,.56,.701,.965",".241,.503,.708,.851,1.085,1.523",".125,.137,.1437,.1476,.1532,.1617",".1294,.1435,.1512,.1558,.1625,.173",".1375,.156,.1664,.173,.183,.2",".151,.1802,.1994,.2124,.233,.2716",".1608,.2012,.2306,.252,.287,.348",".174,.2352,.285,.318,.37,.467",".1936,.2946,.37,.423,.508,.668",".2244,.387,.511,.597,.738,1.003",".278,.54,.745,.889,1.123,1.56",".161,.178,.187,.1925,.2,.211",".1667,.1863,.1965,.2025,.211,.224",".1774,.2016,.2144,.222,.2336,.2524",".1947,.229,.25,.2633,.285,.3236",".2067,.251,.281,.3025,.339,.4006",".2217,.285,.336,.37,.422,.52",".2426,.3457,.422,.474,.56,.72",".274,.4385,.562,.649,.79,1.054",".328,.592,.797,.94,1.174,1.612",".205,.229,.2413,.2486,.259,.2735",".212,.239,.253,.261,.2727,.289",".2256,.2585,.2754,.2853,.2995,.3214",".2484,.292,.316,.331,.3536,.394",".2636,.3165,.3486,.37,.404,.466",".282,.3516,.404,.439,.491,.589",".306,.413,.49,.543,.628,.788",".339,.506,.63,.717,.858,1.122",".394,.659,.864,1.008,1.242,1.68",".256,.2897,.307,.3174,.332,.352",".2645,.302,.3216,.333,.349,.371",".2817,.327,.35,.3635,.382,.41",".312,.37,.4,.418,.444,.488",".332,.399,.436,.46,.496,.56",".356,.438,.493,.531,.584,.681",".385,.502,.581,.633,.719,.879",".423,.596,.72,.806,.948,1.212",".48,.748,.953,1.097,1.33,1.77");
}
}
}
}
pin (CLK) {
direction : "input";
clock : true;
clock_gate_clock_pin : true;
capacitance : 0.003806;
rise_capacitance : 0.003675;
fall_capacitance : 0.00394;
rise_capacitance_range (0.003675, 0.00463);
fall_capacitance_range (0.00394, 0.00463);
timing () {
related_pin : "CLK";
timing_type : min_pulse_width;
rise_constraint (etwave_mpw_30) {
values (".0645,.0696,.075,.0811,.0978,.1144,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
fall_constraint (etwave_mpw_30) {
values (".1325,.1324,.133,.1337,.1353,.1375,.1414,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (GATE) {
direction : "input";
clock_gate_enable_pin : true;
capacitance : 0.00186;
rise_capacitance : 0.001844;
fall_capacitance : 0.001872;
rise_capacitance_range (0.001844, 0.002695);
fall_capacitance_range (0.001872, 0.002684);
}
pin (SCE) {
direction : "input";
clock_gate_test_pin : "true";
capacitance : 0.00176;
rise_capacitance : 0.001755;
fall_capacitance : 0.001765;
rise_capacitance_range (0.001755, 0.0023);
fall_capacitance_range (0.001765, 0.002296);
timing () {
related_pin : "CLK";
timing_type : hold_rising;
rise_constraint (etwave_constraint_9x9) {
values ("-.0511,-.0369,-.0283,-.0163,-.0063,.006,.0156,.0235,.0288","-.0852,-.0703,-.0614,-.0492,-.039,-.0268,-.0168,-.0089,-.0031","-.116,-.0999,-.0903,-.0777,-.0674,-.0549,-.045,-.0366,-.0307","-.163,-.1452,-.1348,-.1213,-.1107,-.0979,-.0878,-.0795,-.0736","-.2055,-.187,-.176,-.1618,-.1505,-.1372,-.1268,-.1184,-.1126","-.263,-.244,-.2327,-.218,-.206,-.1918,-.1808,-.172,-.166","-.3174,-.2984,-.287,-.272,-.26,-.245,-.2336,-.2244,-.218","-.373,-.354,-.343,-.3285,-.316,-.3013,-.2896,-.28,-.273","-.432,-.413,-.402,-.388,-.377,-.362,-.3505,-.341,-.334");
}
fall_constraint (etwave_constraint_9x9) {
values ("-.0837,-.0636,-.0406,-.0076,.021,.0581,.0905,.1213,.1503","-.1086,-.089,-.0662,-.0332,-.0048,.0317,.0643,.0952,.1246","-.1319,-.1134,-.0906,-.0576,-.029,.0077,.0403,.0715,.1016","-.169,-.1535,-.1335,-.1008,-.0717,-.0343,-.0011,.0308,.0621","-.2022,-.189,-.174,-.1415,-.1127,-.0749,-.041,-.0082,.0239","-.2466,-.237,-.23,-.1985,-.17,-.1322,-.098,-.0647,-.0317","-.2874,-.282,-.277,-.253,-.2256,-.1886,-.1546,-.1212,-.0881","-.328,-.327,-.325,-.31,-.2833,-.2476,-.2144,-.1813,-.1482","-.3694,-.3734,-.374,-.3675,-.344,-.3097,-.2775,-.2453,-.213");
}
}
}
}
}
