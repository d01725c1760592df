library (etwave_typ_1p20V_25C__sg13g2_dfrbp_1) {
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
lu_table_template (etwave_mpw_30) {
variable_1 : constrained_pin_transition;
index_1 (".0186,.0286,.0386,.0486,.0586,.0686,.0786,.0886,.0966,.1086,.1186,.1286,.1386,.1486,.1586,.1686,.174,.1886,.1986,.2086,.2186,.2286,.2386,.2486,.3294,.51636,.85,1.263,1.8,2.5074");
}
cell (sg13g2_dfrbp_1) {
area : 52.6176;
ff (IQ, IQN) {
clear : "!RESET_B";
clocked_on : "CLK";
next_state : "D";
}
pin (Q) {
direction : "output";
function : "IQ";
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
cell_rise (etwave_delay_7x9) {
values (".1605,.1672,.183,.225,.2684,.3394,.458,.657,.987",".1936,.2003,.216,.2587,.302,.373,.492,.69,1.02",".2202,.227,.2427,.2854,.3286,.4,.519,.717,1.047",".2603,.267,.283,.3255,.369,.44,.559,.757,1.087",".318,.325,.3405,.383,.426,.497,.616,.815,1.145",".399,.406,.4214,.464,.507,.578,.697,.895,1.226",".509,.516,.532,.575,.618,.689,.808,1.006,1.336");
}
rise_transition (etwave_delay_7x9) {
values (".0192,.02517,.044,.1034,.1654,.268,.441,.728,1.208",".01925,.0252,.044,.1033,.1654,.2683,.441,.728,1.208",".0192,.0252,.044,.1033,.1654,.2683,.441,.728,1.208",".01924,.0251,.044,.1034,.1654,.2683,.441,.728,1.208",".0193,.0252,.0441,.1034,.1654,.2683,.441,.728,1.208",".0196,.02535,.0441,.1034,.1654,.2683,.441,.728,1.208",".02083,.02635,.0446,.1035,.1655,.2683,.441,.728,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".146,.1544,.159,.162,.1664,.175",".1495,.1594,.1653,.169,.175,.1874",".1555,.17,.1796,.1863,.1976,.2216",".1662,.195,.2173,.2334,.261,.319",".175,.22,.256,.2814,.3255,.419",".1887,.261,.319,.361,.432,.584",".211,.33,.425,.493,.611,.86",".2483,.444,.601,.714,.908,1.32",".31,.634,.895,1.082,1.404,2.09",".1792,.1875,.192,.195,.1995,.208",".1826,.1926,.1984,.2022,.2083,.2206",".1888,.203,.213,.2195,.231,.255",".1996,.2284,.251,.267,.2944,.3525",".2085,.2535,.289,.315,.359,.452",".222,.2946,.3525,.394,.466,.617",".2446,.363,.458,.527,.644,.894",".282,.477,.635,.748,.942,1.355",".3434,.668,.928,1.116,1.438,2.123",".206,.214,.2188,.2217,.226,.2347",".2092,.219,.225,.229,.235,.247",".2153,.2297,.2394,.246,.2575,.2814",".2264,.255,.2776,.2936,.321,.379",".2353,.28,.316,.342,.386,.479",".249,.321,.379,.421,.492,.644",".2713,.39,.485,.554,.671,.92",".3085,.504,.661,.774,.968,1.38",".37,.694,.955,1.143,1.464,2.15",".246,.254,.259,.262,.266,.275",".2493,.2593,.265,.269,.275,.2873",".2554,.27,.2795,.286,.2976,.3215",".2664,.295,.3176,.334,.361,.419",".2754,.32,.356,.382,.426,.519",".289,.3614,.419,.461,.532,.684",".3114,.43,.525,.594,.711,.96",".3486,.544,.701,.815,1.009,1.42",".41,.734,.995,1.183,1.505,2.19",".3035,.312,.3166,.3195,.324,.3326",".307,.317,.323,.3266,.333,.345",".313,.3275,.337,.344,.355,.379",".324,.353,.375,.391,.419,.477",".333,.378,.414,.439,.483,.577",".347,.419,.477,.519,.59,.742",".369,.488,.583,.651,.769,1.018",".406,.602,.759,.872,1.066,1.48",".468,.792,1.053,1.24,1.562,2.247",".384,.393,.3974,.4,.405,.4136",".3875,.398,.404,.4076,.414,.426",".394,.4084,.418,.425,.436,.46",".405,.434,.456,.472,.5,.558",".414,.459,.495,.52,.564,.658",".4276,.5,.558,.6,.671,.823",".45,.569,.664,.732,.85,1.1",".487,.683,.84,.953,1.147,1.56",".549,.873,1.134,1.321,1.643,2.33",".493,.503,.508,.511,.516,.525",".497,.508,.514,.518,.525,.537",".503,.519,.529,.536,.547,.571",".515,.544,.567,.583,.61,.668",".524,.569,.605,.631,.675,.768",".538,.61,.669,.71,.782,.933",".561,.679,.774,.843,.96,1.21",".598,.793,.95,1.064,1.258,1.67",".66,.984,1.244,1.432,1.754,2.44");
}
}
cell_fall (etwave_delay_7x9) {
values (".1595,.1655,.179,.2134,.248,.3044,.399,.557,.82",".193,.199,.213,.2474,.282,.3384,.433,.591,.854",".22,.226,.2397,.2744,.309,.3654,.46,.618,.88",".2594,.2653,.279,.314,.348,.405,.499,.657,.92",".314,.32,.334,.3684,.403,.459,.554,.712,.975",".387,.393,.407,.441,.476,.532,.627,.785,1.048",".482,.488,.501,.536,.57,.627,.722,.88,1.142");
}
fall_transition (etwave_delay_7x9) {
values (".01588,.0209,.03514,.0787,.1244,.2007,.329,.542,.899",".01587,.0209,.0351,.0786,.1244,.2007,.329,.542,.899",".01586,.0209,.03515,.0787,.1244,.2007,.329,.542,.899",".01588,.0208,.03515,.0786,.1244,.2007,.329,.542,.899",".01586,.02084,.0352,.0785,.1244,.2007,.329,.542,.899",".01584,.02086,.0352,.0785,.1244,.2007,.329,.542,.899",".0158,.02082,.0351,.0787,.1244,.2007,.329,.542,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".1477,.1543,.1583,.1608,.1645,.1708",".1505,.1587,.164,.167,.172,.181",".1556,.168,.1763,.1818,.1906,.2066",".1647,.189,.207,.2197,.24,.278",".1724,.2095,.238,.258,.29,.35",".184,.2427,.2886,.3206,.373,.4705",".2023,.298,.373,.426,.511,.671",".2325,.39,.514,.601,.742,1.006",".2826,.544,.749,.892,1.126,1.565",".1813,.188,.192,.1944,.198,.2044",".184,.1924,.1975,.2008,.2058,.2145",".1893,.2018,.21,.2156,.2244,.2404",".1987,.2232,.241,.254,.274,.312",".2064,.2435,.272,.292,.324,.3844",".218,.277,.3226,.355,.407,.505",".2364,.332,.407,.46,.545,.705",".2666,.424,.548,.635,.776,1.04",".317,.578,.783,.926,1.16,1.6",".2082,.215,.2188,.2212,.225,.2313",".211,.2193,.2243,.2276,.2326,.2413",".216,.2286,.237,.2424,.251,.2673",".2257,.25,.268,.281,.301,.339",".2334,.2705,.299,.319,.351,.411",".245,.304,.3496,.3816,.434,.532",".2633,.359,.434,.487,.572,.732",".2935,.451,.575,.662,.803,1.067",".344,.605,.81,.953,1.187,1.626",".2476,.254,.258,.2606,.2643,.2706",".2503,.2586,.2637,.267,.272,.281",".2555,.268,.276,.282,.2906,.3066",".265,.2895,.3075,.32,.3404,.378",".273,.31,.338,.358,.3905,.451",".284,.343,.389,.421,.473,.571",".3026,.398,.473,.526,.612,.772",".333,.49,.614,.701,.842,1.107",".383,.644,.849,.993,1.227,1.665",".3024,.309,.313,.3154,.319,.3254",".305,.3134,.3185,.322,.327,.3355",".31,.323,.331,.3365,.345,.361",".3197,.344,.362,.375,.395,.433",".3274,.3645,.393,.413,.445,.505",".339,.398,.444,.476,.528,.625",".357,.453,.528,.581,.666,.827",".3876,.545,.669,.756,.897,1.162",".438,.699,.904,1.047,1.282,1.72",".375,.382,.386,.388,.392,.398",".378,.386,.3914,.395,.4,.408",".383,.396,.404,.4095,.418,.434",".3926,.417,.435,.448,.468,.506",".4,.4374,.466,.486,.518,.578",".412,.471,.516,.549,.601,.698",".43,.526,.601,.654,.739,.9",".4605,.618,.742,.829,.97,1.234",".511,.772,.977,1.12,1.354,1.793",".47,.477,.481,.483,.487,.493",".473,.481,.486,.489,.494,.503",".478,.49,.499,.504,.513,.529",".487,.512,.53,.542,.563,.6",".495,.532,.561,.58,.613,.673",".507,.565,.611,.643,.696,.793",".525,.621,.696,.748,.834,.994",".555,.713,.837,.923,1.065,1.33",".605,.866,1.071,1.215,1.45,1.887");
}
}
}
timing () {
related_pin : "RESET_B";
timing_sense : positive_unate;
timing_type : clear;
cell_fall (etwave_delay_7x9) {
values (".2408,.2466,.26,.294,.3286,.385,.48,.638,.9",".2744,.28,.294,.328,.363,.419,.514,.672,.935",".308,.314,.3274,.362,.396,.453,.548,.706,.968",".37,.376,.3894,.424,.458,.515,.61,.768,1.03",".465,.471,.485,.519,.554,.61,.705,.863,1.126",".597,.603,.617,.651,.686,.742,.837,.995,1.258",".775,.78,.794,.829,.863,.92,1.015,1.172,1.435");
}
fall_transition (etwave_delay_7x9) {
values (".01764,.02243,.0363,.0792,.1247,.201,.329,.542,.899",".01765,.02244,.0363,.0792,.1247,.201,.329,.542,.899",".01764,.02243,.0363,.0792,.1247,.201,.329,.542,.899",".01767,.0224,.0363,.0792,.1247,.201,.329,.542,.899",".01767,.02236,.0363,.0792,.1247,.201,.329,.542,.899",".01777,.02245,.03634,.0792,.1247,.201,.329,.542,.899",".01793,.02265,.0364,.0793,.1248,.201,.329,.542,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".2293,.2357,.2395,.242,.2456,.2517",".232,.24,.245,.248,.253,.262",".2367,.249,.2573,.263,.2715,.2873",".2457,.27,.288,.3005,.321,.3586",".2534,.2903,.319,.3386,.371,.431",".265,.3236,.3694,.4015,.454,.551",".283,.379,.454,.507,.592,.752",".3135,.471,.595,.682,.823,1.087",".364,.625,.83,.973,1.207,1.646",".263,.2693,.273,.2756,.279,.2854",".2656,.2736,.2786,.282,.287,.2955",".2705,.283,.291,.2965,.305,.321",".28,.304,.322,.3346,.355,.393",".2875,.3245,.353,.373,.405,.465",".299,.358,.4035,.4356,.488,.585",".3174,.413,.488,.541,.626,.786",".3476,.505,.629,.716,.857,1.122",".398,.659,.864,1.007,1.242,1.68",".2965,.303,.307,.309,.313,.319",".299,.307,.312,.3155,.3204,.329",".304,.3165,.325,.33,.339,.355",".3135,.338,.356,.368,.389,.4265",".321,.358,.3866,.4064,.439,.499",".3326,.391,.437,.469,.521,.619",".351,.447,.522,.574,.66,.82",".381,.539,.663,.75,.89,1.155",".4315,.692,.898,1.041,1.275,1.714",".3585,.365,.369,.371,.375,.381",".361,.369,.374,.3775,.3824,.391",".366,.3785,.387,.392,.401,.417",".3756,.4,.418,.43,.451,.489",".383,.42,.449,.468,.501,.561",".395,.453,.499,.531,.584,.681",".413,.509,.584,.636,.722,.882",".443,.601,.725,.811,.953,1.217",".494,.754,.96,1.103,1.337,1.776",".454,.46,.464,.466,.47,.476",".456,.464,.469,.473,.478,.486",".461,.474,.482,.487,.496,.512",".471,.495,.513,.525,.546,.584",".478,.515,.544,.564,.596,.656",".49,.549,.594,.626,.679,.776",".508,.604,.679,.732,.817,.977",".539,.696,.82,.907,1.048,1.312",".589,.85,1.055,1.198,1.433,1.87",".586,.592,.596,.598,.602,.608",".588,.596,.601,.605,.61,.618",".593,.606,.614,.62,.628,.644",".603,.627,.645,.658,.678,.716",".61,.647,.676,.696,.728,.788",".622,.68,.726,.759,.81,.908",".64,.736,.811,.864,.95,1.11",".671,.828,.952,1.039,1.18,1.445",".721,.982,1.187,1.33,1.565,2.003",".763,.77,.773,.776,.78,.786",".765,.774,.779,.782,.787,.796",".77,.783,.791,.797,.806,.822",".78,.804,.823,.835,.855,.893",".788,.825,.853,.873,.906,.966",".8,.858,.904,.936,.988,1.086",".818,.914,.989,1.041,1.127,1.287",".848,1.006,1.13,1.216,1.358,1.622",".898,1.16,1.365,1.508,1.742,2.18");
}
}
}
}
pin (Q_N) {
direction : "output";
function : "IQN";
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
cell_rise (etwave_delay_7x9) {
values (".1263,.136,.1575,.2057,.25,.3215,.441,.639,.97",".16,.1695,.1913,.2397,.284,.3556,.475,.673,1.003",".187,.1964,.218,.2666,.311,.3825,.502,.7,1.03",".226,.2357,.2575,.306,.35,.422,.541,.739,1.07",".281,.2905,.312,.3606,.405,.476,.596,.794,1.124",".354,.3635,.385,.433,.478,.549,.668,.867,1.197",".449,.458,.48,.528,.572,.643,.763,.96,1.291");
}
rise_transition (etwave_delay_7x9) {
values (".0255,.0342,.0554,.1114,.1702,.271,.442,.73,1.21",".0255,.0342,.0554,.1113,.1702,.271,.442,.73,1.21",".0255,.0342,.0554,.1113,.1702,.271,.442,.73,1.21",".02546,.0342,.0554,.1112,.17,.271,.442,.73,1.21",".02537,.03405,.0553,.1112,.1702,.271,.442,.73,1.21",".02523,.0339,.0551,.111,.17,.271,.442,.73,1.21",".02536,.0339,.0549,.111,.17,.271,.442,.73,1.21");
}
cell_fall (etwave_delay_7x9) {
values (".1218,.133,.1577,.2075,.2474,.307,.4026,.561,.824",".155,.1662,.191,.241,.281,.3404,.436,.594,.857",".1816,.193,.2176,.268,.3076,.367,.463,.621,.884",".2217,.233,.2576,.308,.348,.407,.503,.661,.924",".279,.2905,.315,.365,.405,.465,.56,.718,.981",".359,.371,.396,.446,.486,.546,.641,.8,1.062",".466,.479,.506,.558,.598,.657,.753,.911,1.174");
}
fall_transition (etwave_delay_7x9) {
values (".03014,.0393,.0598,.1028,.1428,.212,.335,.546,.901",".03014,.0393,.0598,.1027,.143,.212,.335,.546,.901",".0301,.0393,.0598,.1028,.1428,.212,.335,.546,.901",".0303,.0394,.0599,.1026,.1429,.212,.335,.546,.901",".031,.04,.0602,.1029,.1428,.212,.335,.546,.901",".03384,.0424,.0618,.1034,.1432,.212,.335,.546,.901",".0409,.0492,.0671,.106,.1445,.213,.335,.546,.901");
}
}
timing () {
related_pin : "RESET_B";
timing_sense : negative_unate;
timing_type : preset;
cell_rise (etwave_delay_7x9) {
values (".2087,.218,.2386,.2854,.3294,.401,.52,.718,1.048",".2423,.2516,.2724,.3195,.3635,.435,.554,.752,1.083",".276,.285,.306,.353,.397,.469,.588,.786,1.116",".338,.347,.368,.415,.459,.531,.65,.848,1.178",".433,.442,.463,.51,.554,.626,.745,.943,1.273",".564,.574,.595,.643,.686,.758,.877,1.075,1.406",".741,.751,.773,.82,.864,.936,1.055,1.253,1.583");
}
rise_transition (etwave_delay_7x9) {
values (".0341,.0434,.0644,.1178,.175,.274,.4445,.732,1.21",".0341,.0434,.0644,.118,.175,.274,.4445,.732,1.21",".0341,.04335,.0644,.1179,.175,.274,.4445,.732,1.21",".0342,.0434,.0644,.118,.175,.274,.4445,.732,1.21",".03446,.0436,.0646,.1178,.1748,.2737,.444,.732,1.21",".03525,.04435,.0651,.1182,.175,.2737,.444,.731,1.21",".037,.0459,.0661,.1187,.1754,.274,.4445,.732,1.21");
}
}
}
pin (CLK) {
direction : "input";
clock : true;
capacitance : 0.002314;
rise_capacitance : 0.0023;
fall_capacitance : 0.00233;
rise_capacitance_range (0.0023, 0.00332);
fall_capacitance_range (0.00233, 0.00332);
timing () {
related_pin : "CLK";
timing_type : min_pulse_width;
rise_constraint (etwave_mpw_30) {
values (".1004,.1018,.1038,.1067,.11,.1147,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
fall_constraint (etwave_mpw_30) {
values (".1648,.1643,.164,.1634,.163,.1627,.1622,.1623,.1627,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (D) {
direction : "input";
nextstate_type : "data";
capacitance : 0.001413;
rise_capacitance : 0.001378;
fall_capacitance : 0.001448;
rise_capacitance_range (0.001378, 0.002054);
fall_capacitance_range (0.001448, 0.002054);
}
pin (RESET_B) {
direction : "input";
capacitance : 0.00563;
rise_capacitance : 0.00543;
fall_capacitance : 0.00583;
rise_capacitance_range (0.00543, 0.00572);
fall_capacitance_range (0.00572, 0.00583);
timing () {
related_pin : "RESET_B";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".1233,.1315,.14,.1486,.1573,.1667,.1757,.1848,.192,.203,.2124,.2217,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
}
}
