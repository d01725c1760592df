library (etwave_typ_1p20V_25C__sg13g2_sdfrbpq_1) {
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
cell (sg13g2_sdfrbpq_1) {
area : 63.504;
ff (IQ, IQN) {
clear : "!RESET_B";
clocked_on : "CLK";
next_state : "(SCE*SCD)+(!SCE*D)";
}
test_cell () {
pin (Q) {
direction : output;
function : "IQ";
signal_type : test_scan_out;
}
pin (CLK) {
direction : input;
}
pin (D) {
direction : input;
}
pin (RESET_B) {
direction : input;
}
pin (SCD) {
direction : input;
signal_type : test_scan_in;
}
pin (SCE) {
direction : input;
signal_type : test_scan_enable;
}
ff (IQ, IQN) {
clear : "!RESET_B";
clocked_on : "CLK";
next_state : "D";
}
}
pin (Q) {
direction : output;
function : "IQ";
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
when : "!SCE";
sdf_cond : "SCE == 1'b0";
cell_rise (etwave_delay_7x9) {
values (".1647,.174,.1934,.2385,.282,.3535,.473,.671,1.001",".1978,.207,.2265,.272,.3156,.387,.506,.704,1.035",".2243,.2335,.253,.2986,.342,.4135,.533,.731,1.061",".2635,.2727,.292,.3377,.381,.453,.572,.77,1.1",".318,.327,.347,.392,.436,.507,.626,.825,1.155",".391,.4,.42,.465,.509,.58,.7,.898,1.228",".487,.496,.516,.561,.605,.676,.795,.994,1.324");
}
rise_transition (etwave_delay_7x9) {
values (".02634,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".0264,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".02637,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".02636,.0332,.0517,.1083,.169,.271,.443,.731,1.21",".0265,.03334,.0519,.1083,.169,.271,.443,.731,1.21",".0268,.03364,.0522,.1084,.169,.271,.443,.731,1.21",".02706,.03384,.0523,.1085,.169,.271,.443,.731,1.21");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1446,.156,.1627,.1667,.1728,.1835",".1492,.1633,.1714,.1764,.1842,.1986",".1577,.1774,.1894,.1973,.21,.2353",".1725,.2065,.2303,.247,.275,.334",".1838,.2326,.2693,.2955,.34,.434",".1994,.274,.333,.375,.447,.6",".223,.343,.439,.508,.626,.876",".2606,.457,.615,.729,.923,1.337",".3224,.647,.909,1.097,1.42,2.105",".1776,.189,.1957,.1998,.206,.2165",".1822,.1963,.2044,.2095,.2173,.2317",".191,.2106,.2226,.2305,.243,.2685",".206,.24,.2637,.2804,.3085,.3674",".217,.266,.303,.329,.3735,.468",".233,.3076,.366,.408,.48,.633",".2565,.376,.472,.541,.659,.91",".294,.491,.649,.762,.957,1.37",".356,.681,.942,1.13,1.453,2.14",".204,.2156,.2223,.2263,.2324,.243",".2087,.223,.231,.236,.244,.258",".2175,.237,.249,.257,.27,.295",".2325,.2666,.2903,.307,.335,.394",".244,.2927,.3293,.3555,.4,.494",".2595,.334,.393,.435,.507,.66",".283,.403,.499,.568,.686,.936",".3206,.517,.675,.789,.983,1.397",".3824,.708,.969,1.157,1.48,2.165",".2433,.255,.2614,.2655,.2715,.282",".248,.262,.27,.275,.283,.2974",".2567,.2763,.2883,.296,.309,.334",".272,.3057,.3295,.346,.374,.433",".283,.332,.3685,.395,.439,.533",".2986,.373,.432,.474,.546,.699",".322,.442,.538,.607,.725,.975",".36,.556,.714,.828,1.023,1.436",".4216,.747,1.008,1.196,1.52,2.204",".298,.3093,.316,.32,.326,.337",".3023,.3166,.325,.33,.3376,.352",".311,.331,.343,.351,.3636,.389",".326,.36,.384,.401,.429,.488",".3375,.3864,.423,.449,.494,.588",".353,.428,.487,.529,.601,.753",".377,.497,.593,.662,.78,1.03",".414,.611,.769,.883,1.077,1.49",".476,.801,1.063,1.25,1.573,2.26",".37,.382,.389,.393,.399,.41",".375,.389,.3975,.403,.4105,.425",".384,.404,.416,.424,.4365,.462",".399,.433,.457,.474,.502,.561",".41,.459,.496,.522,.567,.661",".426,.501,.56,.602,.674,.826",".45,.57,.666,.734,.852,1.103",".487,.684,.842,.955,1.15,1.564",".549,.874,1.136,1.324,1.646,2.33",".466,.478,.485,.489,.495,.506",".4705,.485,.493,.499,.506,.521",".479,.5,.512,.52,.533,.558",".495,.529,.553,.57,.598,.657",".506,.555,.592,.618,.663,.757",".522,.597,.656,.698,.77,.922",".546,.666,.762,.83,.949,1.2",".583,.78,.938,1.052,1.246,1.66",".645,.97,1.232,1.42,1.742,2.43");
}
}
cell_fall (etwave_delay_7x9) {
values (".18,.1885,.206,.244,.279,.336,.431,.589,.852",".2137,.222,.2396,.278,.313,.37,.465,.623,.886",".2408,.249,.2667,.305,.34,.397,.492,.65,.913",".2803,.289,.306,.3445,.38,.437,.532,.69,.953",".335,.3436,.361,.399,.435,.492,.586,.744,1.007",".408,.416,.434,.472,.507,.564,.659,.817,1.08",".502,.511,.528,.566,.602,.659,.754,.911,1.174");
}
fall_transition (etwave_delay_7x9) {
values (".0236,.02933,.0438,.0853,.1294,.2044,.332,.546,.902",".0236,.02934,.0438,.0853,.1294,.2045,.332,.546,.902",".02358,.02933,.0438,.0853,.1294,.2045,.332,.546,.902",".02364,.02936,.0438,.0853,.1294,.2045,.332,.546,.902",".02363,.0294,.04374,.0853,.1294,.2045,.332,.546,.902",".02363,.0294,.0437,.0853,.1294,.2045,.332,.546,.902",".02355,.02933,.0437,.085,.1294,.2045,.332,.546,.902");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".162,.172,.178,.182,.1873,.196",".166,.1787,.186,.1908,.1975,.2085",".1738,.1917,.2024,.209,.2196,.2376",".187,.217,.237,.2505,.272,.311",".197,.239,.269,.2894,.3226,.384",".211,.273,.32,.3526,.406,.504",".231,.329,.405,.458,.544,.705",".262,.421,.546,.633,.775,1.04",".3126,.575,.78,.925,1.16,1.6",".1955,.2058,.212,.2156,.221,.2295",".1997,.2124,.22,.2244,.231,.242",".2076,.2255,.236,.243,.2534,.2714",".2214,.2513,.271,.2846,.306,.345",".2313,.273,.303,.3235,.357,.418",".245,.307,.354,.387,.44,.538",".265,.363,.439,.492,.578,.74",".296,.455,.58,.667,.809,1.075",".347,.609,.815,.959,1.194,1.633",".2226,.233,.239,.2426,.248,.2565",".2268,.2394,.247,.2515,.2583,.269",".2347,.2525,.263,.27,.2805,.2985",".2484,.2784,.2983,.312,.333,.372",".2584,.3004,.33,.3506,.384,.445",".272,.3344,.381,.414,.467,.565",".292,.39,.466,.519,.605,.767",".3234,.482,.607,.694,.836,1.102",".374,.636,.842,.986,1.22,1.66",".262,.2724,.2784,.282,.2876,.296",".2663,.279,.2864,.291,.298,.309",".2743,.292,.303,.3096,.32,.338",".288,.318,.338,.351,.373,.412",".298,.34,.37,.39,.423,.485",".3116,.374,.421,.453,.506,.605",".332,.43,.506,.559,.645,.806",".363,.522,.647,.734,.876,1.141",".413,.675,.881,1.025,1.26,1.7",".317,.327,.333,.337,.3424,.351",".321,.334,.341,.346,.3526,.3636",".329,.347,.3576,.3644,.375,.393",".343,.373,.393,.406,.4274,.4665",".353,.395,.4244,.445,.478,.539",".366,.429,.4755,.508,.561,.66",".3865,.484,.56,.613,.7,.861",".418,.577,.701,.789,.93,1.196",".468,.73,.936,1.08,1.315,1.754",".3896,.4,.406,.41,.415,.424",".394,.4065,.414,.4185,.425,.436",".402,.4195,.43,.437,.4475,.465",".415,.445,.465,.479,.5,.539",".425,.467,.497,.518,.551,.612",".439,.501,.548,.581,.634,.732",".459,.557,.633,.686,.772,.934",".49,.649,.774,.861,1.003,1.269",".541,.803,1.009,1.153,1.388,1.827",".484,.494,.5,.504,.51,.518",".488,.501,.508,.513,.52,.531",".496,.514,.525,.532,.542,.56",".51,.54,.56,.573,.594,.634",".52,.562,.591,.612,.645,.707",".534,.596,.643,.675,.728,.827",".554,.651,.727,.78,.867,1.028",".585,.744,.868,.956,1.098,1.363",".635,.897,1.103,1.247,1.482,1.92");
}
}
}
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
when : "SCE";
sdf_cond : "SCE == 1'b1";
cell_rise (etwave_delay_7x9) {
values (".1647,.174,.1934,.2385,.282,.3535,.473,.671,1.001",".1978,.207,.2265,.272,.3156,.387,.506,.704,1.035",".2243,.2335,.253,.2986,.342,.4135,.533,.731,1.061",".2635,.2727,.292,.3377,.381,.453,.572,.77,1.1",".318,.327,.347,.392,.436,.507,.626,.825,1.155",".391,.4,.42,.465,.509,.58,.7,.898,1.228",".487,.496,.516,.561,.605,.676,.795,.994,1.324");
}
rise_transition (etwave_delay_7x9) {
values (".02634,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".0264,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".02637,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".02636,.0332,.0517,.1083,.169,.271,.443,.731,1.21",".0265,.03334,.0519,.1083,.169,.271,.443,.731,1.21",".0268,.03364,.0522,.1084,.169,.271,.443,.731,1.21",".02706,.03384,.0523,.1085,.169,.271,.443,.731,1.21");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1446,.156,.1627,.1667,.1728,.1835",".1492,.1633,.1714,.1764,.1842,.1986",".1577,.1774,.1894,.1973,.21,.2353",".1725,.2065,.2303,.247,.275,.334",".1838,.2326,.2693,.2955,.34,.434",".1994,.274,.333,.375,.447,.6",".223,.343,.439,.508,.626,.876",".2606,.457,.615,.729,.923,1.337",".3224,.647,.909,1.097,1.42,2.105",".1776,.189,.1957,.1998,.206,.2165",".1822,.1963,.2044,.2095,.2173,.2317",".191,.2106,.2226,.2305,.243,.2685",".206,.24,.2637,.2804,.3085,.3674",".217,.266,.303,.329,.3735,.468",".233,.3076,.366,.408,.48,.633",".2565,.376,.472,.541,.659,.91",".294,.491,.649,.762,.957,1.37",".356,.681,.942,1.13,1.453,2.14",".204,.2156,.2223,.2263,.2324,.243",".2087,.223,.231,.236,.244,.258",".2175,.237,.249,.257,.27,.295",".2325,.2666,.2903,.307,.335,.394",".244,.2927,.3293,.3555,.4,.494",".2595,.334,.393,.435,.507,.66",".283,.403,.499,.568,.686,.936",".3206,.517,.675,.789,.983,1.397",".3824,.708,.969,1.157,1.48,2.165",".2433,.255,.2614,.2655,.2715,.282",".248,.262,.27,.275,.283,.2974",".2567,.2763,.2883,.296,.309,.334",".272,.3057,.3295,.346,.374,.433",".283,.332,.3685,.395,.439,.533",".2986,.373,.432,.474,.546,.699",".322,.442,.538,.607,.725,.975",".36,.556,.714,.828,1.023,1.436",".4216,.747,1.008,1.196,1.52,2.204",".298,.3093,.316,.32,.326,.337",".3023,.3166,.325,.33,.3376,.352",".311,.331,.343,.351,.3636,.389",".326,.36,.384,.401,.429,.488",".3375,.3864,.423,.449,.494,.588",".353,.428,.487,.529,.601,.753",".377,.497,.593,.662,.78,1.03",".414,.611,.769,.883,1.077,1.49",".476,.801,1.063,1.25,1.573,2.26",".37,.382,.389,.393,.399,.41",".375,.389,.3975,.403,.4105,.425",".384,.404,.416,.424,.4365,.462",".399,.433,.457,.474,.502,.561",".41,.459,.496,.522,.567,.661",".426,.501,.56,.602,.674,.826",".45,.57,.666,.734,.852,1.103",".487,.684,.842,.955,1.15,1.564",".549,.874,1.136,1.324,1.646,2.33",".466,.478,.485,.489,.495,.506",".4705,.485,.493,.499,.506,.521",".479,.5,.512,.52,.533,.558",".495,.529,.553,.57,.598,.657",".506,.555,.592,.618,.663,.757",".522,.597,.656,.698,.77,.922",".546,.666,.762,.83,.949,1.2",".583,.78,.938,1.052,1.246,1.66",".645,.97,1.232,1.42,1.742,2.43");
}
}
cell_fall (etwave_delay_7x9) {
values (".18,.1885,.206,.244,.279,.336,.431,.589,.852",".2137,.222,.2396,.278,.313,.37,.465,.623,.886",".2408,.249,.2667,.305,.34,.397,.492,.65,.913",".2803,.289,.306,.3445,.38,.437,.532,.69,.953",".335,.3436,.361,.399,.435,.492,.586,.744,1.007",".408,.416,.434,.472,.507,.564,.659,.817,1.08",".502,.511,.528,.566,.602,.659,.754,.911,1.174");
}
fall_transition (etwave_delay_7x9) {
values (".0236,.02933,.0438,.0853,.1294,.2044,.332,.546,.902",".0236,.02934,.0438,.0853,.1294,.2045,.332,.546,.902",".02358,.02933,.0438,.0853,.1294,.2045,.332,.546,.902",".02364,.02936,.0438,.0853,.1294,.2045,.332,.546,.902",".02363,.0294,.04374,.0853,.1294,.2045,.332,.546,.902",".02363,.0294,.0437,.0853,.1294,.2045,.332,.546,.902",".02355,.02933,.0437,.085,.1294,.2045,.332,.546,.902");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".162,.172,.178,.182,.1873,.196",".166,.1787,.186,.1908,.1975,.2085",".1738,.1917,.2024,.209,.2196,.2376",".187,.217,.237,.2505,.272,.311",".197,.239,.269,.2894,.3226,.384",".211,.273,.32,.3526,.406,.504",".231,.329,.405,.458,.544,.705",".262,.421,.546,.633,.775,1.04",".3126,.575,.78,.925,1.16,1.6",".1955,.2058,.212,.2156,.221,.2295",".1997,.2124,.22,.2244,.231,.242",".2076,.2255,.236,.243,.2534,.2714",".2214,.2513,.271,.2846,.306,.345",".2313,.273,.303,.3235,.357,.418",".245,.307,.354,.387,.44,.538",".265,.363,.439,.492,.578,.74",".296,.455,.58,.667,.809,1.075",".347,.609,.815,.959,1.194,1.633",".2226,.233,.239,.2426,.248,.2565",".2268,.2394,.247,.2515,.2583,.269",".2347,.2525,.263,.27,.2805,.2985",".2484,.2784,.2983,.312,.333,.372",".2584,.3004,.33,.3506,.384,.445",".272,.3344,.381,.414,.467,.565",".292,.39,.466,.519,.605,.767",".3234,.482,.607,.694,.836,1.102",".374,.636,.842,.986,1.22,1.66",".262,.2724,.2784,.282,.2876,.296",".2663,.279,.2864,.291,.298,.309",".2743,.292,.303,.3096,.32,.338",".288,.318,.338,.351,.373,.412",".298,.34,.37,.39,.423,.485",".3116,.374,.421,.453,.506,.605",".332,.43,.506,.559,.645,.806",".363,.522,.647,.734,.876,1.141",".413,.675,.881,1.025,1.26,1.7",".317,.327,.333,.337,.3424,.351",".321,.334,.341,.346,.3526,.3636",".329,.347,.3576,.3644,.375,.393",".343,.373,.393,.406,.4274,.4665",".353,.395,.4244,.445,.478,.539",".366,.429,.4755,.508,.561,.66",".3865,.484,.56,.613,.7,.861",".418,.577,.701,.789,.93,1.196",".468,.73,.936,1.08,1.315,1.754",".3896,.4,.406,.41,.415,.424",".394,.4065,.414,.4185,.425,.436",".402,.4195,.43,.437,.4475,.465",".415,.445,.465,.479,.5,.539",".425,.467,.497,.518,.551,.612",".439,.501,.548,.581,.634,.732",".459,.557,.633,.686,.772,.934",".49,.649,.774,.861,1.003,1.269",".541,.803,1.009,1.153,1.388,1.827",".484,.494,.5,.504,.51,.518",".488,.501,.508,.513,.52,.531",".496,.514,.525,.532,.542,.56",".51,.54,.56,.573,.594,.634",".52,.562,.591,.612,.645,.707",".534,.596,.643,.675,.728,.827",".554,.651,.727,.78,.867,1.028",".585,.744,.868,.956,1.098,1.363",".635,.897,1.103,1.247,1.482,1.92");
}
}
}
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
cell_rise (etwave_delay_7x9) {
values (".1647,.174,.1934,.2385,.282,.3535,.473,.671,1.001",".1978,.207,.2265,.272,.3156,.387,.506,.704,1.035",".2243,.2335,.253,.2986,.342,.4135,.533,.731,1.061",".2635,.2727,.292,.3377,.381,.453,.572,.77,1.1",".318,.327,.347,.392,.436,.507,.626,.825,1.155",".391,.4,.42,.465,.509,.58,.7,.898,1.228",".487,.496,.516,.561,.605,.676,.795,.994,1.324");
}
rise_transition (etwave_delay_7x9) {
values (".02634,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".0264,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".02637,.0332,.0518,.1084,.169,.271,.443,.731,1.21",".02636,.0332,.0517,.1083,.169,.271,.443,.731,1.21",".0265,.03334,.0519,.1083,.169,.271,.443,.731,1.21",".0268,.03364,.0522,.1084,.169,.271,.443,.731,1.21",".02706,.03384,.0523,.1085,.169,.271,.443,.731,1.21");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1446,.156,.1627,.1667,.1728,.1835",".1492,.1633,.1714,.1764,.1842,.1986",".1577,.1774,.1894,.1973,.21,.2353",".1725,.2065,.2303,.247,.275,.334",".1838,.2326,.2693,.2955,.34,.434",".1994,.274,.333,.375,.447,.6",".223,.343,.439,.508,.626,.876",".2606,.457,.615,.729,.923,1.337",".3224,.647,.909,1.097,1.42,2.105",".1776,.189,.1957,.1998,.206,.2165",".1822,.1963,.2044,.2095,.2173,.2317",".191,.2106,.2226,.2305,.243,.2685",".206,.24,.2637,.2804,.3085,.3674",".217,.266,.303,.329,.3735,.468",".233,.3076,.366,.408,.48,.633",".2565,.376,.472,.541,.659,.91",".294,.491,.649,.762,.957,1.37",".356,.681,.942,1.13,1.453,2.14",".204,.2156,.2223,.2263,.2324,.243",".2087,.223,.231,.236,.244,.258",".2175,.237,.249,.257,.27,.295",".2325,.2666,.2903,.307,.335,.394",".244,.2927,.3293,.3555,.4,.494",".2595,.334,.393,.435,.507,.66",".283,.403,.499,.568,.686,.936",".3206,.517,.675,.789,.983,1.397",".3824,.708,.969,1.157,1.48,2.165",".2433,.255,.2614,.2655,.2715,.282",".248,.262,.27,.275,.283,.2974",".2567,.2763,.2883,.296,.309,.334",".272,.3057,.3295,.346,.374,.433",".283,.332,.3685,.395,.439,.533",".2986,.373,.432,.474,.546,.699",".322,.442,.538,.607,.725,.975",".36,.556,.714,.828,1.023,1.436",".4216,.747,1.008,1.196,1.52,2.204",".298,.3093,.316,.32,.326,.337",".3023,.3166,.325,.33,.3376,.352",".311,.331,.343,.351,.3636,.389",".326,.36,.384,.401,.429,.488",".3375,.3864,.423,.449,.494,.588",".353,.428,.487,.529,.601,.753",".377,.497,.593,.662,.78,1.03",".414,.611,.769,.883,1.077,1.49",".476,.801,1.063,1.25,1.573,2.26",".37,.382,.389,.393,.399,.41",".375,.389,.3975,.403,.4105,.425",".384,.404,.416,.424,.4365,.462",".399,.433,.457,.474,.502,.561",".41,.459,.496,.522,.567,.661",".426,.501,.56,.602,.674,.826",".45,.57,.666,.734,.852,1.103",".487,.684,.842,.955,1.15,1.564",".549,.874,1.136,1.324,1.646,2.33",".466,.478,.485,.489,.495,.506",".4705,.485,.493,.499,.506,.521",".479,.5,.512,.52,.533,.558",".495,.529,.553,.57,.598,.657",".506,.555,.592,.618,.663,.757",".522,.597,.656,.698,.77,.922",".546,.666,.762,.83,.949,1.2",".583,.78,.938,1.052,1.246,1.66",".645,.97,1.232,1.42,1.742,2.43");
}
}
cell_fall (etwave_delay_7x9) {
values (".18,.1885,.206,.244,.279,.336,.431,.589,.852",".2137,.222,.2396,.278,.313,.37,.465,.623,.886",".2408,.249,.2667,.305,.34,.397,.492,.65,.913",".2803,.289,.306,.3445,.38,.437,.532,.69,.953",".335,.3436,.361,.399,.435,.492,.586,.744,1.007",".408,.416,.434,.472,.507,.564,.659,.817,1.08",".502,.511,.528,.566,.602,.659,.754,.911,1.174");
}
fall_transition (etwave_delay_7x9) {
values (".0236,.02933,.0438,.0853,.1294,.2044,.332,.546,.902",".0236,.02934,.0438,.0853,.1294,.2045,.332,.546,.902",".02358,.02933,.0438,.0853,.1294,.2045,.332,.546,.902",".02364,.02936,.0438,.0853,.1294,.2045,.332,.546,.902",".02363,.0294,.04374,.0853,.1294,.2045,.332,.546,.902",".02363,.0294,.0437,.0853,.1294,.2045,.332,.546,.902",".02355,.02933,.0437,.085,.1294,.2045,.332,.546,.902");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".162,.172,.178,.182,.1873,.196",".166,.1787,.186,.1908,.1975,.2085",".1738,.1917,.2024,.209,.2196,.2376",".187,.217,.237,.2505,.272,.311",".197,.239,.269,.2894,.3226,.384",".211,.273,.32,.3526,.406,.504",".231,.329,.405,.458,.544,.705",".262,.421,.546,.633,.775,1.04",".3126,.575,.78,.925,1.16,1.6",".1955,.2058,.212,.2156,.221,.2295",".1997,.2124,.22,.2244,.231,.242",".2076,.2255,.236,.243,.2534,.2714",".2214,.2513,.271,.2846,.306,.345",".2313,.273,.303,.3235,.357,.418",".245,.307,.354,.387,.44,.538",".265,.363,.439,.492,.578,.74",".296,.455,.58,.667,.809,1.075",".347,.609,.815,.959,1.194,1.633",".2226,.233,.239,.2426,.248,.2565",".2268,.2394,.247,.2515,.2583,.269",".2347,.2525,.263,.27,.2805,.2985",".2484,.2784,.2983,.312,.333,.372",".2584,.3004,.33,.3506,.384,.445",".272,.3344,.381,.414,.467,.565",".292,.39,.466,.519,.605,.767",".3234,.482,.607,.694,.836,1.102",".374,.636,.842,.986,1.22,1.66",".262,.2724,.2784,.282,.2876,.296",".2663,.279,.2864,.291,.298,.309",".2743,.292,.303,.3096,.32,.338",".288,.318,.338,.351,.373,.412",".298,.34,.37,.39,.423,.485",".3116,.374,.421,.453,.506,.605",".332,.43,.506,.559,.645,.806",".363,.522,.647,.734,.876,1.141",".413,.675,.881,1.025,1.26,1.7",".317,.327,.333,.337,.3424,.351",".321,.334,.341,.346,.3526,.3636",".329,.347,.3576,.3644,.375,.393",".343,.373,.393,.406,.4274,.4665",".353,.395,.4244,.445,.478,.539",".366,.429,.4755,.508,.561,.66",".3865,.484,.56,.613,.7,.861",".418,.577,.701,.789,.93,1.196",".468,.73,.936,1.08,1.315,1.754",".3896,.4,.406,.41,.415,.424",".394,.4065,.414,.4185,.425,.436",".402,.4195,.43,.437,.4475,.465",".415,.445,.465,.479,.5,.539",".425,.467,.497,.518,.551,.612",".439,.501,.548,.581,.634,.732",".459,.557,.633,.686,.772,.934",".49,.649,.774,.861,1.003,1.269",".541,.803,1.009,1.153,1.388,1.827",".484,.494,.5,.504,.51,.518",".488,.501,.508,.513,.52,.531",".496,.514,.525,.532,.542,.56",".51,.54,.56,.573,.594,.634",".52,.562,.591,.612,.645,.707",".534,.596,.643,.675,.728,.827",".554,.651,.727,.78,.867,1.028",".585,.744,.868,.956,1.098,1.363",".635,.897,1.103,1.247,1.482,1.92");
}
}
}
timing () {
related_pin : "RESET_B";
timing_sense : positive_unate;
timing_type : clear;
cell_fall (etwave_delay_7x9) {
values (".0868,.0958,.115,.157,.193,.2497,.344,.502,.764",".121,.13,.1493,.1917,.2277,.2844,.379,.536,.799",".155,.164,.1833,.2255,.2615,.318,.413,.57,.833",".209,.2196,.2414,.285,.3204,.377,.471,.629,.892",".284,.2976,.3244,.372,.407,.463,.558,.715,.978",".386,.403,.437,.49,.525,.581,.674,.832,1.094",".525,.545,.588,.647,.684,.746,.838,.993,1.255");
}
fall_transition (etwave_delay_7x9) {
values (".0248,.03166,.0489,.091,.133,.2058,.33,.543,.899",".0248,.03166,.049,.091,.133,.2057,.33,.543,.899",".0261,.0326,.0494,.091,.133,.2057,.33,.543,.899",".034,.04055,.0561,.0933,.1346,.2063,.33,.543,.899",".04725,.0548,.0706,.103,.1414,.21,.332,.543,.899",".0667,.076,.0941,.1208,.1545,.2174,.335,.544,.9",".0927,.1045,.125,.1506,.1777,.231,.3404,.544,.9");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".0681,.0786,.0848,.0888,.0946,.1037",".0724,.0854,.0933,.0983,.1058,.1179",".0803,.0992,.1112,.119,.1308,.1505",".094,.1277,.15,.164,.1858,.224",".105,.152,.183,.2033,.236,.2963",".1204,.1874,.234,.266,.318,.416",".143,.243,.318,.371,.456,.617",".1764,.335,.459,.546,.687,.951",".227,.488,.694,.837,1.071,1.51",".1023,.1129,.119,.123,.1288,.138",".1065,.1196,.1275,.1326,.14,.152",".1145,.1335,.1455,.1532,.165,.185",".1286,.1623,.1845,.1988,.2204,.2587",".1396,.1867,.2176,.238,.2705,.331",".155,.222,.2685,.3006,.353,.451",".178,.2777,.353,.4054,.491,.651",".211,.37,.494,.58,.722,.986",".262,.523,.728,.872,1.106,1.544",".1342,.1462,.153,.157,.163,.172",".1388,.1532,.1614,.1665,.174,.1863",".1474,.1672,.1794,.187,.199,.219",".162,.196,.2184,.2326,.254,.2925",".1734,.2206,.2514,.272,.304,.3646",".189,.256,.302,.3344,.387,.484",".212,.3115,.387,.439,.525,.685",".245,.4035,.527,.614,.756,1.02",".296,.557,.762,.906,1.14,1.578",".181,.1974,.2062,.2116,.219,.2304",".1866,.206,.2164,.2228,.232,.2457",".1975,.2227,.237,.2457,.2586,.279",".216,.2547,.2777,.292,.313,.3516",".229,.2797,.3103,.3306,.363,.423",".2467,.315,.361,.393,.445,.543",".2706,.37,.445,.498,.584,.744",".304,.462,.586,.673,.814,1.079",".3545,.616,.82,.964,1.199,1.637",".2446,.268,.2804,.288,.2983,.313",".2517,.279,.293,.302,.314,.3316",".266,.3,.319,.33,.3456,.368",".29,.339,.3644,.379,.401,.439",".307,.366,.397,.417,.45,.511",".3286,.401,.447,.48,.532,.63",".3555,.456,.532,.584,.67,.83",".3894,.548,.672,.759,.9,1.165",".44,.702,.907,1.05,1.284,1.723",".33,.363,.381,.3914,.406,.427",".3386,.377,.397,.409,.426,.449",".3566,.404,.43,.4445,.464,.49",".386,.451,.482,.498,.52,.559",".408,.482,.515,.536,.569,.629",".436,.518,.565,.597,.65,.747",".469,.573,.648,.701,.787,.947",".505,.665,.789,.876,1.017,1.282",".556,.818,1.023,1.167,1.4,1.84",".446,.494,.518,.532,.553,.581",".456,.51,.537,.553,.577,.608",".479,.544,.578,.598,.622,.65",".515,.602,.638,.655,.678,.717",".535,.623,.67,.698,.736,.798",".566,.671,.729,.762,.815,.913",".604,.735,.812,.864,.95,1.11",".652,.826,.95,1.037,1.18,1.444",".714,.979,1.184,1.328,1.562,2");
}
}
}
}
pin (CLK) {
direction : input;
clock : true;
capacitance : 0.00248;
rise_capacitance : 0.00246;
fall_capacitance : 0.002495;
rise_capacitance_range (0.00246, 0.003585);
fall_capacitance_range (0.002495, 0.003586);
timing () {
related_pin : "CLK";
timing_type : min_pulse_width;
rise_constraint (etwave_mpw_30) {
values (".0765,.0786,.0819,.087,.0978,.1144,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
fall_constraint (etwave_mpw_30) {
values (".16,.1596,.1592,.1587,.1582,.1578,.1574,.158,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (D) {
direction : input;
nextstate_type : data;
capacitance : 0.00228;
rise_capacitance : 0.00225;
fall_capacitance : 0.002307;
rise_capacitance_range (0.00225, 0.00311);
fall_capacitance_range (0.002307, 0.003114);
timing () {
related_pin : "CLK";
timing_type : hold_rising;
rise_constraint (etwave_constraint_9x9) {
values ("-.1198,-.108,-.1012,-.0888,-.0762,-.0574,-.0384,-.0179,.0047","-.1496,-.139,-.1317,-.1192,-.1064,-.0876,-.0686,-.048,-.0252","-.176,-.165,-.158,-.145,-.1324,-.1137,-.0946,-.074,-.0513","-.214,-.2038,-.196,-.1833,-.1705,-.1517,-.1327,-.1122,-.0895","-.247,-.2364,-.2293,-.2167,-.2038,-.185,-.166,-.1453,-.1227","-.2906,-.28,-.273,-.2605,-.248,-.229,-.2096,-.189,-.1665","-.331,-.3205,-.3135,-.301,-.288,-.269,-.25,-.2294,-.2067","-.3714,-.361,-.354,-.342,-.329,-.31,-.2907,-.27,-.247","-.413,-.403,-.396,-.3836,-.371,-.352,-.3326,-.312,-.289");
}
fall_constraint (etwave_constraint_9x9) {
values ("-.143,-.1177,-.0982,-.0685,-.0408,-.0026,.0345,.0734,.1153","-.17,-.1455,-.1258,-.096,-.0683,-.0301,.0071,.046,.088","-.1975,-.173,-.1533,-.1235,-.0958,-.0576,-.0204,.0184,.0603","-.2396,-.215,-.195,-.1654,-.1376,-.0994,-.0623,-.0235,.0183","-.2766,-.252,-.2324,-.2024,-.1746,-.1364,-.0993,-.0605,-.0186","-.326,-.3016,-.282,-.252,-.224,-.1857,-.1486,-.1098,-.0682","-.3735,-.349,-.329,-.299,-.2714,-.233,-.1957,-.157,-.115","-.423,-.3985,-.379,-.349,-.321,-.2826,-.2453,-.2063,-.1645","-.477,-.452,-.4324,-.4024,-.3746,-.336,-.299,-.26,-.2178");
}
}
}
pin (RESET_B) {
direction : input;
capacitance : 0.00568;
rise_capacitance : 0.00548;
fall_capacitance : 0.00587;
rise_capacitance_range (0.00548, 0.00577);
fall_capacitance_range (0.00577, 0.00587);
timing () {
related_pin : "RESET_B";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".1031,.11,.1174,.1252,.133,.1413,.1496,.1582,.165,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (SCD) {
direction : input;
nextstate_type : scan_in;
capacitance : 0.00248;
rise_capacitance : 0.00259;
fall_capacitance : 0.002364;
rise_capacitance_range (0.00251, 0.00259);
fall_capacitance_range (0.002364, 0.002605);
timing () {
related_pin : "CLK";
timing_type : hold_rising;
rise_constraint (etwave_constraint_9x9) {
values ("-.1165,-.103,-.1,-.0917,-.0793,-.0605,-.0415,-.0211,.0015","-.153,-.1412,-.1336,-.1216,-.109,-.0904,-.0713,-.0508,-.028","-.1802,-.1685,-.1608,-.1478,-.1352,-.1165,-.0975,-.077,-.0543","-.2186,-.207,-.1993,-.1865,-.1735,-.155,-.136,-.1155,-.0929","-.252,-.2403,-.233,-.22,-.2073,-.1883,-.1695,-.149,-.1264","-.296,-.2846,-.277,-.2644,-.2516,-.2326,-.2135,-.193,-.1705","-.337,-.3254,-.318,-.3054,-.2926,-.2736,-.2543,-.2337,-.2113","-.378,-.3665,-.359,-.347,-.334,-.315,-.2957,-.275,-.252","-.42,-.409,-.402,-.389,-.377,-.3576,-.3384,-.3175,-.2944");
}
fall_constraint (etwave_constraint_9x9) {
values ("-.147,-.1216,-.1023,-.0726,-.045,-.0068,.0302,.0691,.111","-.1736,-.1487,-.129,-.0993,-.0717,-.0334,.0037,.0426,.0845","-.201,-.1763,-.1567,-.1268,-.0992,-.061,-.0239,.015,.057","-.243,-.218,-.1983,-.1685,-.1407,-.1026,-.0656,-.0267,.0151","-.28,-.255,-.2354,-.2054,-.1776,-.1393,-.1024,-.0636,-.0218","-.3294,-.3044,-.2846,-.255,-.227,-.1886,-.1515,-.1128,-.071","-.3766,-.3516,-.332,-.302,-.274,-.2357,-.1985,-.1597,-.118","-.426,-.401,-.3814,-.3514,-.3236,-.285,-.248,-.209,-.167","-.48,-.455,-.435,-.405,-.377,-.339,-.3016,-.2626,-.2204");
}
}
}
pin (SCE) {
direction : input;
nextstate_type : scan_enable;
capacitance : 0.0038;
rise_capacitance : 0.003716;
fall_capacitance : 0.00389;
rise_capacitance_range (0.003716, 0.00462);
fall_capacitance_range (0.00389, 0.00456);
timing () {
related_pin : "CLK";
timing_type : setup_rising;
rise_constraint (etwave_constraint_9x9) {
values (".2843,.2486,.222,.185,.1522,.1273,.11,.092,.0727",".3165,.281,.2544,.217,.1847,.1556,.1383,.1204,.101",".3404,.305,.2785,.2413,.2087,.18,.1627,.1448,.1255",".376,.34,.3137,.2764,.244,.2174,.2,.182,.163",".408,.372,.3456,.3085,.276,.251,.234,.216,.1966",".452,.417,.39,.353,.3203,.297,.2796,.2616,.242",".496,.46,.434,.3965,.364,.34,.323,.305,.2855",".542,.506,.48,.443,.41,.385,.368,.3496,.33",".592,.557,.53,.493,.46,.4325,.415,.397,.378");
}
}
timing () {
related_pin : "CLK";
timing_type : hold_rising;
fall_constraint (etwave_constraint_9x9) {
values ("-.1446,-.119,-.0997,-.07,-.0424,-.0041,.0329,.0718,.1138","-.17,-.145,-.1254,-.0957,-.068,-.0298,.0073,.0463,.0882","-.1927,-.168,-.1483,-.1185,-.0909,-.0527,-.0156,.0233,.0652","-.2285,-.2036,-.1837,-.154,-.1261,-.088,-.051,-.0121,.0298","-.261,-.236,-.2164,-.1865,-.1588,-.1204,-.0833,-.0445,-.0026","-.306,-.281,-.261,-.231,-.2034,-.165,-.1278,-.0888,-.0469","-.349,-.324,-.304,-.274,-.2465,-.208,-.1708,-.1318,-.0898","-.394,-.369,-.349,-.319,-.291,-.253,-.2156,-.1765,-.1345","-.43,-.417,-.397,-.367,-.339,-.301,-.2634,-.2244,-.1824");
}
}
}
}
}
