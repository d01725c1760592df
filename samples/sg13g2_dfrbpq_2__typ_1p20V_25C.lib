library (etwave_typ_1p20V_25C__sg13g2_dfrbpq_2) {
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
index_2 (".001,.0036,.013,.0468,.078,.1296,.216,.36,.6");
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
cell (sg13g2_dfrbpq_2) {
area : 50.8032;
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
values (".1446,.1504,.166,.2135,.2566,.3277,.447,.645,.975",".1777,.1835,.199,.247,.29,.361,.48,.678,1.009",".2046,.2104,.226,.274,.317,.388,.507,.705,1.036",".245,.251,.2667,.3145,.3576,.429,.548,.746,1.076",".3027,.3085,.324,.372,.415,.486,.605,.803,1.134",".3815,.3874,.403,.451,.494,.565,.684,.882,1.213",".487,.493,.509,.557,.6,.671,.79,.988,1.318");
}
rise_transition (etwave_delay_7x9) {
values (".0178,.0221,.03825,.1028,.1647,.2676,.44,.728,1.207",".01784,.02215,.0383,.103,.1648,.2676,.44,.728,1.207",".0178,.02214,.0384,.1029,.1648,.2677,.44,.728,1.207",".01786,.02214,.0383,.103,.1648,.2676,.44,.728,1.207",".018,.0223,.0385,.1029,.1647,.2677,.44,.728,1.207",".0185,.0228,.03875,.103,.165,.2676,.44,.728,1.207",".0198,.024,.0395,.1032,.165,.2677,.44,.728,1.207");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1314,.1388,.1432,.146,.15,.1578",".1344,.1433,.1487,.152,.1573,.1673",".141,.1544,.163,.169,.1785,.198",".154,.1833,.2056,.2216,.249,.3064",".1633,.2084,.244,.2697,.3135,.406",".177,.2494,.307,.349,.42,.571",".1996,.318,.413,.481,.599,.847",".2366,.432,.589,.702,.896,1.308",".298,.622,.883,1.07,1.392,2.076",".1645,.172,.1763,.179,.1832,.191",".1675,.1764,.1818,.185,.1904,.2004",".174,.1876,.1963,.202,.212,.2316",".1875,.217,.239,.255,.2824,.34",".1968,.242,.2775,.303,.347,.44",".2106,.283,.341,.3824,.454,.605",".233,.3515,.447,.515,.632,.881",".27,.466,.623,.736,.93,1.342",".332,.656,.917,1.104,1.426,2.11",".1915,.199,.2032,.206,.21,.218",".1945,.2034,.2087,.212,.2174,.2274",".201,.2147,.2233,.229,.239,.2584",".2145,.244,.266,.282,.3094,.367",".224,.269,.3045,.33,.374,.467",".2377,.31,.368,.409,.481,.632",".26,.3785,.474,.542,.659,.908",".297,.493,.65,.763,.957,1.37",".359,.683,.944,1.131,1.453,2.137",".232,.2393,.2437,.2464,.2506,.2583",".235,.244,.249,.2526,.258,.268",".2415,.255,.264,.2696,.279,.299",".255,.284,.3066,.3226,.35,.407",".2643,.3093,.345,.371,.414,.507",".278,.3504,.408,.45,.521,.672",".3005,.419,.514,.582,.7,.949",".3376,.533,.69,.803,.997,1.41",".399,.723,.984,1.172,1.493,2.177",".2893,.297,.301,.304,.308,.316",".2923,.3014,.307,.31,.3155,.3255",".299,.313,.3214,.327,.337,.3565",".3126,.342,.364,.38,.4075,.465",".322,.367,.403,.428,.472,.565",".336,.408,.466,.507,.579,.73",".358,.477,.572,.64,.757,1.006",".395,.591,.748,.861,1.055,1.467",".457,.781,1.042,1.23,1.55,2.235",".368,.3755,.38,.383,.387,.395",".371,.38,.386,.389,.3945,.4046",".378,.392,.4,.406,.416,.436",".391,.421,.443,.459,.486,.544",".401,.446,.482,.507,.551,.644",".415,.487,.545,.586,.658,.809",".437,.556,.65,.719,.836,1.085",".474,.67,.827,.94,1.134,1.546",".536,.86,1.12,1.308,1.63,2.314",".4715,.48,.485,.488,.493,.501",".475,.485,.491,.495,.5,.511",".482,.497,.506,.512,.522,.541",".497,.526,.549,.565,.592,.65",".506,.551,.587,.613,.657,.749",".52,.593,.65,.692,.763,.914",".543,.661,.756,.825,.942,1.19",".58,.775,.932,1.046,1.24,1.65",".641,.966,1.226,1.414,1.735,2.42");
}
}
cell_fall (etwave_delay_7x9) {
values (".1564,.1618,.176,.2156,.25,.307,.402,.559,.822",".19,.1955,.21,.2496,.284,.341,.436,.593,.856",".217,.2226,.237,.277,.3115,.368,.463,.621,.884",".257,.2624,.277,.3166,.351,.408,.503,.66,.923",".312,.3177,.332,.372,.4064,.463,.558,.716,.979",".386,.391,.4055,.445,.48,.537,.631,.789,1.052",".481,.487,.501,.541,.575,.632,.727,.885,1.148");
}
fall_transition (etwave_delay_7x9) {
values (".0162,.0199,.0328,.0802,.1256,.2018,.33,.543,.9",".0162,.0199,.0328,.0802,.1257,.202,.33,.543,.9",".01615,.01988,.0328,.0802,.1256,.2018,.33,.543,.9",".01618,.01998,.03276,.0802,.1257,.202,.33,.543,.9",".01618,.01987,.0328,.0802,.1256,.202,.33,.543,.9",".0161,.01982,.0329,.0802,.1256,.2018,.33,.543,.9",".01604,.01986,.03274,.08,.1256,.202,.33,.543,.9");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".1444,.151,.155,.1577,.1615,.1676",".147,.1552,.1602,.1633,.168,.1758",".153,.1655,.1734,.1785,.1866,.2007",".1652,.191,.2093,.222,.2426,.2806",".1734,.2114,.24,.2603,.293,.353",".1854,.245,.291,.323,.376,.473",".204,.3,.3756,.428,.514,.674",".2343,.392,.516,.603,.745,1.01",".2845,.546,.751,.895,1.13,1.568",".178,.1847,.1888,.1913,.195,.2013",".1808,.189,.194,.197,.2017,.2095",".187,.1995,.2073,.2124,.2204,.2345",".199,.225,.2433,.256,.2767,.315",".2074,.2455,.2743,.2943,.327,.387",".2194,.279,.325,.357,.41,.508",".238,.334,.41,.462,.548,.708",".2684,.426,.551,.637,.779,1.043",".3186,.58,.785,.93,1.163,1.602",".205,.212,.216,.2185,.2223,.2285",".208,.216,.221,.224,.229,.2367",".2142,.2266,.2345,.2396,.2477,.262",".2266,.252,.2706,.2834,.304,.342",".2348,.273,.3016,.3216,.354,.415",".247,.306,.352,.3845,.437,.535",".2654,.3615,.437,.49,.576,.736",".2957,.454,.578,.665,.806,1.07",".346,.607,.813,.956,1.19,1.63",".245,.2516,.2557,.2583,.262,.268",".2477,.256,.261,.264,.2687,.2764",".254,.2663,.274,.2793,.2874,.3016",".266,.292,.3103,.323,.344,.382",".2746,.3125,.341,.361,.394,.454",".2864,.346,.392,.424,.477,.575",".305,.401,.477,.529,.615,.776",".3354,.493,.618,.704,.846,1.11",".3856,.647,.852,.996,1.23,1.67",".3003,.307,.311,.3135,.3173,.3235",".303,.311,.316,.319,.324,.332",".309,.3216,.3295,.3346,.343,.357",".3214,.347,.3656,.378,.399,.437",".3297,.368,.3965,.4166,.449,.51",".342,.401,.447,.479,.532,.63",".36,.4565,.532,.585,.67,.83",".391,.549,.673,.76,.901,1.166",".441,.702,.908,1.051,1.286,1.724",".374,.3805,.3845,.387,.391,.397",".377,.385,.3896,.393,.3974,.405",".383,.395,.403,.408,.416,.4304",".395,.4206,.439,.452,.472,.51",".403,.441,.47,.49,.523,.583",".415,.4745,.521,.553,.605,.703",".434,.53,.605,.658,.744,.904",".464,.622,.746,.833,.975,1.24",".514,.776,.981,1.125,1.36,1.798",".4695,.476,.48,.483,.486,.493",".472,.48,.485,.488,.493,.501",".478,.491,.499,.504,.512,.526",".49,.516,.535,.547,.568,.606",".499,.537,.565,.586,.618,.678",".511,.57,.616,.648,.701,.799",".529,.625,.701,.754,.84,1",".56,.718,.842,.929,1.07,1.335",".61,.871,1.077,1.22,1.455,1.893");
}
}
}
timing () {
related_pin : "RESET_B";
timing_sense : positive_unate;
timing_type : clear;
cell_fall (etwave_delay_7x9) {
values (".234,.239,.253,.2927,.327,.384,.479,.637,.9",".2674,.273,.287,.327,.3614,.418,.513,.671,.934",".301,.3064,.3206,.3605,.395,.452,.547,.705,.968",".363,.368,.3824,.422,.457,.514,.608,.766,1.03",".457,.463,.477,.517,.551,.608,.703,.86,1.124",".588,.593,.608,.647,.682,.739,.834,.992,1.255",".763,.768,.783,.822,.857,.914,1.009,1.167,1.43");
}
fall_transition (etwave_delay_7x9) {
values (".01675,.02054,.03344,.0804,.1258,.202,.33,.543,.9",".01675,.02054,.0334,.0804,.1257,.202,.33,.543,.9",".01674,.0205,.03345,.0805,.1258,.202,.33,.543,.9",".0167,.02046,.0335,.0805,.1258,.202,.33,.543,.9",".01678,.0206,.0335,.0805,.1257,.202,.33,.543,.9",".01693,.0207,.0335,.0805,.1258,.202,.33,.543,.9",".01718,.02086,.0337,.0805,.1258,.202,.33,.543,.9");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".222,.2286,.2326,.235,.239,.245",".225,.2327,.2376,.2407,.2453,.253",".2304,.243,.2506,.2557,.2636,.278",".2424,.268,.2864,.299,.32,.358",".2506,.2886,.3174,.3374,.37,.4305",".2627,.322,.368,.4004,.453,.551",".2814,.3775,.453,.506,.591,.752",".312,.47,.594,.681,.822,1.087",".362,.623,.829,.973,1.207,1.645",".256,.262,.266,.2687,.2724,.2784",".2585,.2664,.271,.2743,.279,.287",".2645,.2766,.2845,.2896,.2976,.312",".2764,.302,.3205,.333,.354,.392",".2847,.323,.3515,.3716,.404,.4645",".297,.356,.402,.4345,.487,.585",".3154,.4116,.487,.54,.626,.786",".346,.504,.628,.715,.856,1.12",".396,.657,.863,1.007,1.24,1.68",".2893,.296,.3,.302,.306,.312",".292,.3,.305,.308,.3126,.3204",".298,.31,.318,.323,.331,.3455",".31,.336,.354,.367,.3875,.426",".3183,.3564,.385,.405,.438,.498",".3304,.39,.436,.468,.521,.618",".349,.445,.521,.573,.659,.82",".3794,.537,.662,.748,.89,1.154",".43,.691,.896,1.04,1.275,1.713",".351,.3576,.3615,.364,.368,.374",".354,.362,.3666,.37,.374,.382",".36,.372,.38,.385,.393,.407",".372,.3976,.416,.429,.449,.487",".38,.418,.447,.467,.5,.56",".392,.452,.498,.53,.582,.68",".411,.507,.582,.635,.721,.881",".441,.599,.723,.81,.952,1.216",".492,.753,.958,1.102,1.336,1.775",".445,.452,.456,.458,.462,.468",".448,.456,.461,.464,.469,.477",".454,.466,.474,.479,.487,.502",".466,.492,.51,.523,.544,.582",".475,.513,.541,.561,.594,.654",".487,.546,.592,.624,.677,.775",".505,.601,.677,.73,.815,.976",".536,.694,.818,.905,1.046,1.31",".586,.847,1.053,1.197,1.43,1.87",".576,.583,.587,.589,.593,.599",".579,.587,.592,.595,.6,.607",".585,.597,.605,.61,.618,.633",".597,.623,.641,.654,.674,.713",".605,.643,.672,.692,.725,.785",".617,.677,.723,.755,.808,.905",".636,.732,.808,.86,.946,1.106",".667,.825,.949,1.036,1.177,1.442",".717,.978,1.184,1.327,1.562,2",".751,.758,.762,.764,.768,.774",".754,.762,.767,.77,.775,.783",".76,.772,.78,.785,.793,.807",".772,.798,.816,.829,.85,.888",".78,.818,.847,.867,.9,.96",".792,.852,.898,.93,.983,1.08",".811,.907,.983,1.036,1.121,1.282",".842,1,1.124,1.21,1.352,1.617",".892,1.153,1.36,1.503,1.737,2.175");
}
}
}
}
pin (CLK) {
direction : "input";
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
values (".0798,.0825,.0864,.0916,.0982,.1144,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
fall_constraint (etwave_mpw_30) {
values (".1656,.1647,.164,.163,.1624,.1628,.1625,.1628,.1638,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (D) {
direction : "input";
nextstate_type : "data";
capacitance : 0.0013;
rise_capacitance : 0.001265;
fall_capacitance : 0.001335;
rise_capacitance_range (0.001265, 0.001828);
fall_capacitance_range (0.001335, 0.00183);
timing () {
related_pin : "CLK";
timing_type : hold_rising;
fall_constraint (etwave_constraint_9x9) {
values ("-.0311,-.0074,.0111,.0399,.0666,.1033,.139,.1768,.2176","-.0647,-.0408,-.0219,.0069,.0335,.0704,.1063,.1442,.1852","-.0948,-.0724,-.0536,-.0249,.0017,.0385,.0743,.1123,.1533","-.139,-.122,-.1061,-.0796,-.0537,-.0171,.0186,.0567,.098","-.177,-.165,-.1528,-.129,-.1045,-.069,-.0336,.0042,.0455","-.226,-.221,-.214,-.1953,-.1733,-.1398,-.106,-.0686,-.0276","-.27,-.272,-.27,-.257,-.238,-.207,-.175,-.1386,-.0985","-.314,-.323,-.327,-.32,-.304,-.2766,-.2465,-.2117,-.173","-.36,-.376,-.386,-.386,-.374,-.3504,-.323,-.29,-.253");
}
}
}
pin (RESET_B) {
direction : "input";
capacitance : 0.00567;
rise_capacitance : 0.00548;
fall_capacitance : 0.00587;
rise_capacitance_range (0.00548, 0.00576);
fall_capacitance_range (0.00577, 0.00587);
timing () {
related_pin : "RESET_B";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".1206,.1288,.1373,.146,.155,.164,.173,.1822,.1897,.2006,.21,.2194,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
}
}
