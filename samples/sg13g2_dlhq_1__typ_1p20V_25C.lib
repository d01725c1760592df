library (etwave_typ_1p20V_25C__sg13g2_dlhq_1) {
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
cell (sg13g2_dlhq_1) {
area : 30.8448;
latch (IQ, IQN) {
data_in : "D";
enable : "GATE";
}
pin (Q) {
direction : "output";
function : "IQ";
timing () {
related_pin : "GATE";
timing_sense : non_unate;
timing_type : rising_edge;
cell_rise (etwave_delay_7x9) {
values (".1598,.1667,.183,.2255,.269,.34,.459,.657,.987",".1917,.1987,.215,.258,.301,.372,.491,.69,1.02",".217,.224,.24,.283,.3264,.3976,.517,.715,1.045",".2553,.262,.2785,.3215,.365,.436,.555,.753,1.083",".31,.317,.333,.376,.419,.491,.61,.808,1.138",".383,.39,.406,.449,.492,.564,.683,.88,1.21",".473,.48,.496,.539,.582,.654,.773,.971,1.301");
}
rise_transition (etwave_delay_7x9) {
values (".0185,.025,.0442,.1035,.1655,.2685,.441,.729,1.208",".0185,.0249,.0442,.1034,.1655,.2685,.441,.729,1.208",".01855,.025,.0442,.1035,.1655,.2685,.441,.729,1.208",".0186,.025,.0442,.1035,.1655,.2685,.441,.729,1.208",".01872,.0251,.0443,.1036,.1656,.2685,.441,.729,1.208",".01927,.0255,.0445,.1036,.1656,.2685,.441,.729,1.208",".02046,.0265,.045,.1037,.1656,.2685,.441,.729,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1465,.154,.1584,.1612,.1656,.174",".1497,.159,.1648,.1686,.1747,.187",".1555,.1698,.1795,.1863,.1976,.2216",".1664,.1953,.2177,.2337,.261,.3194",".1754,.2204,.256,.282,.326,.419",".189,.2615,.3194,.361,.433,.584",".2116,.33,.425,.494,.611,.861",".2486,.444,.602,.715,.909,1.322",".31,.635,.895,1.083,1.405,2.09",".1785,.186,.1903,.193,.1976,.206",".1816,.191,.1968,.2006,.2067,.219",".1876,.202,.2116,.2184,.23,.2537",".1986,.2277,.25,.266,.2936,.352",".2078,.253,.2885,.314,.358,.452",".2216,.294,.352,.3936,.465,.617",".244,.3625,.458,.526,.644,.894",".281,.477,.634,.747,.941,1.354",".343,.667,.928,1.115,1.437,2.122",".2037,.211,.2156,.2184,.223,.2314",".207,.2162,.222,.226,.232,.244",".2128,.227,.237,.2436,.255,.279",".224,.253,.2753,.2914,.319,.377",".233,.278,.314,.3395,.3835,.477",".247,.319,.377,.419,.49,.642",".269,.388,.483,.551,.669,.919",".306,.502,.659,.772,.967,1.38",".368,.692,.953,1.14,1.463,2.147",".242,.2494,.254,.2567,.261,.2697",".245,.2545,.2603,.264,.27,.2826",".251,.2654,.275,.282,.2933,.317",".2623,.291,.3136,.33,.357,.415",".2713,.3163,.352,.378,.422,.515",".285,.3574,.415,.457,.529,.68",".3075,.426,.521,.59,.707,.957",".3446,.54,.698,.81,1.005,1.418",".406,.73,.991,1.18,1.5,2.186",".2963,.304,.3085,.3113,.316,.3244",".2995,.309,.315,.319,.325,.337",".3055,.32,.33,.3366,.348,.372",".317,.346,.368,.384,.412,.47",".326,.371,.407,.432,.476,.57",".34,.412,.47,.512,.583,.735",".362,.481,.576,.644,.762,1.012",".399,.595,.752,.865,1.06,1.473",".461,.785,1.046,1.234,1.556,2.24",".369,.377,.3814,.384,.389,.398",".372,.382,.388,.392,.398,.4105",".378,.393,.403,.41,.421,.445",".3896,.419,.441,.457,.485,.543",".399,.444,.48,.505,.55,.643",".413,.485,.543,.585,.656,.808",".435,.554,.649,.718,.835,1.085",".472,.668,.825,.939,1.133,1.546",".534,.858,1.12,1.307,1.63,2.314",".457,.466,.471,.474,.479,.488",".461,.472,.478,.482,.488,.501",".4675,.483,.493,.5,.511,.535",".479,.509,.531,.547,.575,.633",".489,.534,.57,.596,.64,.733",".503,.575,.633,.675,.746,.898",".525,.644,.739,.808,.925,1.175",".563,.758,.916,1.029,1.223,1.636",".624,.949,1.21,1.397,1.72,2.404");
}
}
cell_fall (etwave_delay_7x9) {
values (".1715,.178,.1926,.2276,.262,.319,.4136,.571,.834",".2047,.2113,.226,.2613,.296,.3525,.447,.605,.868",".2303,.237,.2514,.287,.3213,.378,.473,.63,.893",".267,.274,.2884,.324,.358,.415,.51,.667,.93",".3175,.324,.3386,.374,.4084,.465,.56,.718,.98",".3805,.387,.4016,.437,.471,.528,.623,.78,1.043",".454,.461,.475,.51,.545,.602,.696,.854,1.117");
}
fall_transition (etwave_delay_7x9) {
values (".01687,.02217,.0366,.0795,.125,.201,.329,.543,.899",".0169,.02216,.0366,.0796,.125,.201,.329,.543,.899",".01692,.02206,.0366,.0796,.125,.201,.329,.543,.899",".01685,.02213,.0366,.0794,.125,.201,.329,.543,.899",".0169,.02217,.0366,.0796,.125,.201,.329,.543,.899",".0169,.0222,.03664,.0796,.125,.201,.329,.543,.899",".017,.02215,.0366,.0795,.125,.201,.329,.543,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".159,.166,.1702,.173,.1768,.1834",".162,.171,.1764,.1798,.185,.194",".1676,.181,.1897,.1954,.2045,.221",".1777,.203,.2214,.234,.2544,.292",".186,.2237,.2523,.272,.3047,.365",".198,.257,.303,.335,.3874,.485",".2165,.3124,.3876,.44,.526,.686",".247,.4045,.528,.615,.757,1.021",".297,.558,.763,.907,1.141,1.58",".192,.199,.2034,.206,.21,.2166",".1953,.204,.2096,.213,.2183,.2273",".201,.2144,.223,.229,.238,.254",".2115,.237,.255,.2677,.288,.326",".2196,.2574,.286,.306,.3383,.399",".2315,.2907,.3366,.369,.421,.519",".25,.346,.421,.474,.56,.72",".2805,.438,.562,.649,.79,1.055",".3306,.592,.797,.94,1.175,1.613",".2177,.2247,.229,.2316,.2355,.242",".2207,.2296,.235,.2386,.244,.253",".2265,.24,.2486,.2543,.2633,.2795",".237,.2623,.2806,.293,.3136,.3516",".245,.283,.3115,.3314,.364,.424",".257,.316,.362,.394,.447,.544",".2757,.3716,.447,.499,.585,.745",".306,.464,.588,.674,.816,1.08",".356,.617,.822,.966,1.2,1.64",".2547,.2617,.266,.2685,.2725,.279",".258,.2666,.272,.2755,.281,.29",".2634,.277,.2855,.291,.3,.3166",".274,.299,.3175,.33,.3506,.3886",".282,.32,.3484,.368,.401,.461",".294,.353,.399,.431,.484,.581",".3126,.4085,.484,.536,.622,.782",".343,.501,.625,.711,.853,1.117",".393,.654,.86,1.003,1.237,1.676",".305,.312,.316,.319,.323,.329",".308,.317,.322,.326,.331,.34",".314,.327,.336,.3415,.3504,.367",".324,.3495,.368,.38,.401,.439",".332,.37,.3986,.4185,.451,.511",".344,.403,.449,.481,.534,.631",".363,.459,.534,.586,.672,.832",".393,.551,.675,.761,.903,1.168",".443,.704,.91,1.053,1.287,1.726",".368,.375,.379,.382,.386,.392",".371,.38,.385,.389,.394,.403",".377,.39,.399,.4045,.4135,.43",".387,.4124,.431,.443,.464,.502",".395,.433,.462,.481,.514,.574",".407,.466,.512,.544,.597,.694",".426,.522,.597,.65,.735,.895",".456,.614,.738,.824,.966,1.23",".506,.767,.972,1.116,1.35,1.79",".441,.448,.453,.455,.459,.466",".444,.453,.459,.462,.468,.477",".45,.464,.472,.478,.487,.503",".46,.486,.504,.517,.537,.575",".469,.507,.535,.555,.587,.648",".481,.54,.586,.618,.67,.768",".499,.595,.67,.723,.809,.969",".53,.687,.811,.898,1.04,1.304",".58,.84,1.046,1.19,1.424,1.862");
}
}
}
timing () {
related_pin : "D";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (etwave_delay_7x9) {
values (".1756,.1825,.1987,.2416,.285,.356,.475,.673,1.003",".2074,.2143,.2305,.2736,.317,.388,.507,.705,1.035",".2304,.2373,.2536,.2967,.34,.411,.53,.728,1.059",".264,.2707,.287,.33,.373,.444,.563,.762,1.092",".311,.318,.334,.377,.42,.4915,.61,.809,1.14",".377,.384,.4,.443,.486,.558,.677,.875,1.205",".469,.476,.492,.535,.578,.65,.768,.967,1.297");
}
rise_transition (etwave_delay_7x9) {
values (".0184,.0249,.0442,.1035,.1655,.2684,.441,.729,1.208",".0184,.0248,.0442,.1036,.1656,.2684,.441,.729,1.208",".01838,.02484,.0442,.1035,.1656,.2685,.441,.729,1.208",".0184,.0249,.0442,.1036,.1656,.2685,.441,.729,1.208",".01846,.0249,.0442,.1035,.1655,.2684,.441,.729,1.208",".0185,.02497,.0442,.1035,.1656,.2685,.441,.729,1.208",".0189,.0253,.0444,.1036,.1656,.2685,.441,.729,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1625,.1698,.1742,.177,.1814,.19",".1656,.175,.1806,.1844,.1905,.203",".1715,.1856,.1954,.202,.2135,.2375",".1823,.2113,.2337,.25,.277,.3355",".1914,.2364,.272,.298,.342,.435",".205,.2775,.3355,.377,.449,.6",".2276,.346,.441,.51,.627,.877",".2647,.46,.618,.731,.925,1.338",".326,.65,.911,1.1,1.42,2.106",".1942,.2016,.206,.2088,.213,.2217",".1973,.2066,.2124,.216,.2223,.2346",".2032,.2175,.2272,.234,.2454,.2694",".2143,.2433,.2657,.282,.309,.367",".2234,.2683,.304,.33,.374,.467",".237,.3095,.3674,.409,.481,.633",".2596,.378,.473,.542,.659,.909",".2966,.492,.65,.763,.957,1.37",".358,.683,.943,1.13,1.453,2.138",".217,.2246,.229,.232,.236,.2447",".2203,.2296,.2354,.239,.2453,.2576",".2263,.2405,.2503,.257,.2684,.2924",".2375,.2664,.289,.305,.3323,.3905",".2465,.2915,.327,.353,.397,.49",".2603,.3326,.3906,.432,.504,.656",".2827,.401,.496,.565,.682,.932",".32,.515,.673,.786,.98,1.393",".3814,.706,.966,1.154,1.476,2.16",".2506,.258,.2624,.265,.2696,.278",".254,.263,.269,.2726,.2787,.291",".2596,.274,.2837,.2904,.302,.326",".271,.3,.322,.338,.366,.424",".28,.325,.3606,.386,.43,.524",".2936,.366,.424,.466,.537,.689",".316,.435,.53,.598,.716,.966",".353,.549,.706,.82,1.013,1.426",".415,.739,1,1.188,1.51,2.194",".298,.305,.3095,.3123,.317,.3253",".301,.31,.316,.32,.326,.338",".307,.321,.331,.3376,.349,.373",".318,.347,.369,.385,.413,.471",".327,.372,.408,.4335,.4775,.571",".341,.413,.471,.513,.584,.736",".363,.482,.577,.645,.763,1.013",".4,.596,.753,.866,1.06,1.474",".462,.786,1.047,1.235,1.557,2.24",".3636,.371,.3755,.378,.383,.391",".367,.376,.382,.386,.392,.404",".373,.387,.397,.4036,.415,.439",".384,.413,.435,.451,.479,.537",".393,.438,.474,.499,.544,.637",".407,.479,.537,.579,.65,.802",".429,.548,.643,.711,.829,1.079",".466,.662,.82,.932,1.127,1.54",".528,.852,1.113,1.3,1.623,2.307",".455,.463,.467,.47,.475,.483",".458,.468,.474,.478,.484,.496",".464,.479,.489,.495,.507,.531",".4755,.505,.527,.543,.571,.629",".485,.53,.566,.591,.635,.729",".499,.571,.629,.67,.742,.894",".521,.64,.735,.803,.92,1.17",".558,.754,.911,1.024,1.218,1.63",".62,.944,1.205,1.393,1.714,2.4");
}
}
cell_fall (etwave_delay_7x9) {
values (".1512,.1578,.1723,.2075,.242,.299,.394,.552,.814",".1823,.189,.2034,.239,.2734,.33,.425,.583,.846",".2044,.211,.2255,.261,.2955,.3524,.447,.605,.868",".235,.2416,.256,.2917,.326,.383,.478,.636,.899",".276,.2825,.297,.3325,.367,.424,.519,.677,.94",".3285,.335,.35,.385,.42,.476,.571,.73,.993",".3925,.399,.414,.449,.484,.541,.635,.793,1.057");
}
fall_transition (etwave_delay_7x9) {
values (".01668,.0219,.0365,.0796,.125,.201,.329,.543,.899",".01667,.022,.03655,.0795,.125,.201,.329,.543,.899",".01668,.02197,.03654,.0795,.125,.201,.329,.543,.899",".01668,.022,.03644,.0795,.125,.201,.329,.543,.899",".01674,.02206,.0366,.0795,.125,.201,.329,.543,.899",".01686,.0221,.03666,.0795,.125,.201,.329,.543,.899",".01713,.02247,.0368,.0797,.125,.201,.329,.543,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".139,.1458,.15,.1525,.1565,.163",".142,.1506,.156,.1595,.1647,.174",".1474,.1608,.1694,.175,.184,.2005",".1576,.183,.2012,.214,.234,.272",".166,.2036,.232,.252,.2846,.345",".178,.237,.283,.315,.3675,.465",".1966,.2925,.368,.42,.506,.666",".227,.385,.509,.595,.737,1.001",".277,.538,.743,.887,1.121,1.56",".17,.1768,.181,.1836,.1875,.194",".173,.1817,.187,.1905,.1958,.205",".1787,.192,.2006,.2063,.2153,.2315",".189,.2143,.2326,.245,.2657,.304",".197,.235,.2636,.2835,.316,.376",".209,.2683,.314,.3464,.399,.497",".228,.324,.399,.452,.537,.698",".2583,.416,.54,.627,.768,1.033",".3085,.57,.775,.919,1.153,1.59",".192,.199,.203,.2057,.2096,.216",".195,.204,.2092,.2127,.218,.227",".2008,.214,.2227,.2284,.2374,.2536",".211,.2365,.2547,.2673,.288,.326",".2193,.257,.2857,.3056,.338,.399",".2314,.2905,.3365,.3686,.421,.519",".25,.346,.421,.474,.56,.72",".2806,.438,.562,.649,.79,1.055",".331,.592,.797,.94,1.175,1.613",".2228,.2296,.2338,.2364,.2403,.247",".226,.2345,.24,.2433,.2486,.2576",".2314,.2447,.2534,.259,.268,.2844",".2417,.267,.2854,.298,.3184,.356",".25,.288,.3164,.336,.369,.429",".262,.321,.367,.399,.452,.549",".281,.377,.452,.505,.59,.75",".3113,.469,.593,.68,.821,1.086",".3616,.623,.828,.972,1.206,1.644",".2636,.2705,.2746,.277,.281,.288",".2666,.2754,.281,.284,.2895,.2985",".272,.2855,.294,.3,.309,.325",".2825,.308,.326,.339,.359,.3974",".291,.329,.357,.377,.41,.47",".303,.362,.408,.44,.493,.59",".322,.418,.493,.545,.631,.791",".352,.51,.634,.72,.862,1.127",".4026,.664,.869,1.013,1.247,1.685",".316,.323,.327,.33,.334,.3404",".319,.328,.3334,.337,.342,.351",".325,.338,.347,.3526,.3616,.378",".335,.3606,.379,.3915,.412,.45",".343,.381,.41,.43,.462,.523",".3554,.415,.461,.493,.545,.643",".374,.47,.545,.598,.684,.844",".405,.563,.687,.773,.915,1.18",".455,.716,.922,1.065,1.3,1.738",".38,.387,.391,.394,.398,.4046",".383,.392,.397,.401,.406,.415",".3885,.402,.411,.417,.426,.442",".399,.425,.443,.456,.476,.514",".407,.445,.474,.494,.526,.587",".4195,.479,.525,.557,.609,.707",".438,.534,.61,.662,.748,.908",".469,.627,.75,.837,.979,1.243",".519,.78,.986,1.13,1.364,1.802");
}
}
}
}
pin (D) {
direction : "input";
capacitance : 0.001897;
rise_capacitance : 0.001884;
fall_capacitance : 0.00191;
rise_capacitance_range (0.001884, 0.00269);
fall_capacitance_range (0.00191, 0.002687);
timing () {
related_pin : "GATE";
timing_type : setup_falling;
rise_constraint (etwave_constraint_9x9) {
values (".0973,.0845,.0838,.0884,.0978,.1182,.146,.184,.2353",".1285,.1154,.1137,.116,.1226,.1384,.1608,.192,.2343",".151,.1376,.135,.1359,.1409,.1538,.1728,.1996,.2368",".184,.1697,.166,.165,.168,.1775,.1926,.2147,.2457",".214,.199,.194,.1915,.1927,.1995,.2115,.2298,.256",".255,.239,.233,.2284,.2274,.2308,.2387,.252,.2726",".2955,.2787,.271,.2647,.262,.2625,.2675,.277,.293",".338,.3205,.312,.3037,.299,.297,.299,.305,.317",".385,.366,.3565,.3464,.34,.3353,.3346,.3377,.3456");
}
}
timing () {
related_pin : "GATE";
timing_type : hold_falling;
rise_constraint (etwave_constraint_9x9) {
values ("-.0907,-.0758,-.0692,-.0597,-.0503,-.0364,-.0223,-.0074,.009","-.1224,-.1078,-.101,-.0915,-.0821,-.0682,-.054,-.0389,-.0225","-.1454,-.1306,-.1235,-.114,-.1048,-.091,-.077,-.0619,-.0454","-.1788,-.1633,-.156,-.1463,-.1372,-.1237,-.1098,-.0948,-.0781","-.209,-.193,-.185,-.175,-.166,-.1528,-.139,-.124,-.1074","-.251,-.234,-.2253,-.2147,-.2054,-.1922,-.1787,-.164,-.1473","-.2914,-.2737,-.2645,-.253,-.2434,-.23,-.217,-.2023,-.1857","-.3344,-.316,-.306,-.294,-.2837,-.27,-.257,-.2424,-.226","-.381,-.362,-.351,-.338,-.3274,-.3135,-.3,-.286,-.2695");
}
}
}
pin (GATE) {
direction : "input";
clock : true;
capacitance : 0.002064;
rise_capacitance : 0.002016;
fall_capacitance : 0.002112;
rise_capacitance_range (0.002016, 0.00291);
fall_capacitance_range (0.002112, 0.002905);
timing () {
related_pin : "GATE";
timing_type : min_pulse_width;
rise_constraint (etwave_mpw_30) {
values (".0843,.0874,.0915,.0965,.102,.1144,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
}
}
