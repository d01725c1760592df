library (etwave_typ_1p20V_25C__sg13g2_dllrq_1) {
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
cell (sg13g2_dllrq_1) {
area : 29.0304;
latch (IQ, IQN) {
clear : "!RESET_B";
data_in : "D";
enable : "!GATE_N";
}
pin (Q) {
direction : "output";
function : "IQ";
timing () {
related_pin : "GATE_N";
timing_sense : non_unate;
timing_type : falling_edge;
cell_rise (etwave_delay_7x9) {
values (".211,.219,.2367,.2806,.324,.395,.514,.712,1.043",".244,.2517,.2696,.314,.357,.428,.547,.746,1.076",".271,.279,.2966,.341,.384,.455,.574,.773,1.103",".3095,.3174,.335,.3795,.423,.494,.613,.811,1.142",".362,.37,.388,.432,.475,.546,.665,.864,1.194",".432,.44,.458,.502,.545,.616,.736,.934,1.264",".526,.534,.552,.596,.64,.71,.83,1.028,1.358");
}
rise_transition (etwave_delay_7x9) {
values (".0226,.0293,.0483,.106,.1675,.27,.443,.73,1.21",".0226,.0293,.0482,.1062,.1675,.27,.443,.73,1.21",".0226,.0293,.0482,.1061,.1674,.27,.443,.73,1.21",".0226,.0293,.0482,.1062,.1675,.27,.443,.73,1.21",".0226,.0293,.0482,.1062,.1675,.27,.443,.73,1.21",".0226,.0293,.0483,.106,.1675,.27,.443,.73,1.21",".0226,.0293,.0483,.1062,.1675,.27,.443,.73,1.21");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".1943,.2038,.2093,.2128,.218,.228",".198,.2098,.2167,.221,.2282,.242",".205,.222,.233,.2404,.2526,.2774",".218,.2494,.2725,.289,.317,.376",".228,.275,.311,.337,.382,.476",".243,.316,.3746,.417,.488,.641",".2657,.385,.4805,.549,.667,.918",".303,.499,.657,.77,.965,1.378",".365,.69,.95,1.139,1.46,2.146",".227,.2365,.242,.2455,.251,.2607",".231,.2425,.2495,.254,.261,.2746",".238,.255,.266,.2733,.2855,.31",".251,.2826,.306,.322,.35,.409",".2613,.308,.3444,.3704,.415,.509",".276,.3494,.408,.45,.522,.674",".299,.418,.514,.582,.7,.95",".336,.532,.69,.804,.998,1.412",".398,.723,.984,1.172,1.494,2.18",".254,.2636,.269,.2726,.278,.2877",".258,.2696,.2765,.281,.288,.3016",".265,.282,.293,.3003,.3125,.337",".278,.3096,.333,.349,.377,.436",".288,.335,.371,.397,.442,.536",".303,.3764,.435,.477,.549,.701",".326,.445,.541,.61,.727,.978",".363,.559,.717,.83,1.025,1.439",".425,.75,1.01,1.199,1.52,2.206",".293,.302,.308,.311,.3165,.326",".2965,.308,.315,.3196,.3266,.34",".304,.3207,.3316,.339,.351,.376",".317,.348,.3714,.388,.416,.4745",".327,.374,.41,.436,.481,.575",".3417,.415,.4735,.515,.587,.74",".3646,.484,.579,.648,.766,1.016",".402,.598,.756,.87,1.064,1.477",".464,.788,1.05,1.237,1.56,2.245",".345,.3546,.36,.3636,.369,.379",".349,.3606,.3676,.372,.379,.393",".356,.373,.384,.391,.4035,.428",".369,.401,.424,.44,.468,.527",".379,.426,.462,.488,.533,.627",".394,.4675,.526,.568,.64,.792",".417,.536,.632,.7,.818,1.069",".454,.65,.808,.922,1.116,1.53",".516,.84,1.102,1.29,1.612,2.298",".415,.425,.43,.434,.439,.449",".419,.431,.438,.442,.449,.463",".426,.443,.454,.461,.474,.498",".439,.471,.494,.51,.538,.597",".449,.496,.532,.558,.603,.697",".464,.538,.596,.638,.71,.862",".487,.606,.702,.77,.888,1.139",".524,.72,.878,.992,1.186,1.6",".586,.91,1.172,1.36,1.682,2.368",".509,.519,.524,.528,.533,.543",".513,.525,.532,.536,.543,.557",".52,.537,.548,.556,.568,.593",".534,.565,.588,.604,.632,.691",".544,.59,.627,.653,.697,.791",".558,.632,.69,.732,.804,.956",".581,.7,.796,.865,.983,1.233",".618,.815,.972,1.086,1.28,1.694",".68,1.005,1.266,1.454,1.776,2.46");
}
}
cell_fall (etwave_delay_7x9) {
values (".1573,.164,.1785,.2135,.248,.305,.3995,.557,.82",".19,.1965,.2112,.2466,.281,.338,.4326,.59,.853",".218,.2247,.2394,.275,.3094,.366,.461,.619,.881",".2607,.2673,.282,.3175,.352,.409,.503,.661,.924",".3203,.327,.342,.377,.412,.468,.563,.721,.984",".402,.408,.423,.459,.493,.55,.645,.802,1.065",".512,.519,.534,.569,.604,.66,.755,.913,1.176");
}
fall_transition (etwave_delay_7x9) {
values (".0177,.0229,.0372,.0801,.1255,.2016,.3296,.543,.9",".01773,.02296,.0373,.08,.1254,.2016,.3296,.543,.9",".01774,.02295,.0372,.0801,.1255,.2016,.3296,.543,.9",".0178,.023,.03744,.0802,.1255,.2016,.3296,.543,.9",".018,.02324,.0374,.0801,.1254,.2015,.3296,.543,.9",".01845,.0236,.03784,.0803,.1254,.2016,.3296,.543,.9",".0195,.02456,.0384,.0805,.1256,.2016,.3296,.543,.9");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".144,.1515,.156,.1587,.1628,.1697",".147,.1565,.162,.1657,.171,.1805",".1528,.1667,.1756,.1814,.1906,.207",".163,.189,.2073,.22,.2405,.279",".1712,.2095,.238,.258,.2907,.351",".1834,.243,.289,.321,.3735,.4715",".202,.298,.3735,.426,.512,.672",".2324,.39,.514,.601,.743,1.007",".2826,.544,.749,.893,1.127,1.566",".1765,.184,.1885,.1913,.1954,.2022",".1797,.189,.1947,.1983,.2038,.213",".1855,.1994,.2083,.214,.2233,.24",".196,.222,.2403,.253,.2736,.312",".2043,.2426,.271,.291,.324,.384",".2164,.276,.322,.354,.4066,.504",".235,.331,.4065,.459,.545,.706",".2655,.423,.547,.634,.776,1.04",".3157,.577,.782,.926,1.16,1.6",".2047,.2122,.2167,.2195,.2236,.2304",".208,.2172,.223,.2265,.232,.241",".2136,.2276,.2365,.2423,.2515,.268",".224,.25,.2686,.2813,.302,.34",".2325,.271,.2995,.3195,.352,.4126",".2447,.304,.35,.382,.435,.533",".2634,.3595,.435,.487,.573,.734",".294,.452,.576,.663,.804,1.069",".344,.605,.81,.954,1.188,1.627",".247,.255,.2593,.262,.266,.273",".2503,.26,.2655,.269,.2745,.284",".2563,.27,.279,.285,.294,.3107",".267,.293,.311,.324,.3444,.383",".275,.3134,.342,.362,.395,.455",".287,.347,.393,.425,.477,.575",".306,.402,.477,.53,.616,.776",".3364,.494,.618,.705,.847,1.111",".3866,.648,.853,.997,1.23,1.67",".3066,.3144,.319,.322,.326,.333",".31,.3194,.325,.329,.334,.3436",".3157,.33,.339,.3446,.354,.37",".3263,.3524,.371,.3836,.404,.442",".335,.373,.402,.422,.454,.515",".347,.4064,.4525,.485,.537,.635",".366,.462,.537,.59,.676,.836",".396,.554,.678,.765,.906,1.171",".446,.708,.913,1.057,1.29,1.73",".387,.3955,.4,.403,.407,.414",".391,.401,.4065,.41,.416,.425",".397,.411,.42,.426,.435,.452",".408,.434,.452,.465,.486,.524",".416,.455,.483,.503,.536,.596",".428,.488,.534,.566,.619,.716",".447,.543,.619,.671,.757,.918",".478,.635,.76,.846,.988,1.253",".528,.789,.994,1.138,1.372,1.81",".496,.505,.51,.513,.518,.525",".5,.51,.517,.52,.526,.536",".506,.521,.531,.537,.546,.562",".518,.544,.563,.576,.596,.634",".526,.565,.594,.614,.646,.707",".539,.599,.645,.677,.729,.827",".558,.654,.729,.782,.868,1.028",".588,.746,.87,.957,1.098,1.363",".638,.9,1.105,1.249,1.483,1.92");
}
}
}
timing () {
related_pin : "RESET_B";
timing_sense : positive_unate;
timing_type : clear;
cell_fall (etwave_delay_7x9) {
values (".0623,.0689,.084,.1214,.1576,.2147,.309,.467,.73",".095,.1016,.117,.1547,.191,.248,.3426,.5,.763",".1216,.129,.145,.1833,.2194,.2764,.371,.529,.791",".1587,.1675,.1857,.226,.262,.319,.413,.571,.834",".2074,.2184,.2404,.2844,.3205,.377,.472,.629,.892",".269,.283,.311,.361,.397,.453,.547,.704,.967",".345,.362,.398,.456,.491,.546,.64,.797,1.06");
}
fall_transition (etwave_delay_7x9) {
values (".0175,.0232,.0391,.0842,.129,.203,.33,.543,.9",".01798,.02365,.0393,.0843,.1288,.203,.33,.543,.9",".02144,.0268,.0415,.0847,.1288,.203,.33,.543,.9",".02766,.03304,.0471,.088,.1304,.203,.33,.544,.9",".03746,.0435,.0579,.094,.1332,.205,.332,.545,.9",".0514,.059,.0752,.1041,.1385,.209,.334,.547,.902",".0713,.0808,.0998,.121,.1556,.221,.341,.551,.905");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".05,.0568,.061,.0636,.0676,.0742",".0524,.0614,.067,.0707,.0763,.086",".0578,.0718,.081,.0871,.0968,.1143",".0678,.0949,.1146,.1282,.1497,.1884",".0763,.117,.1474,.168,.2005,.261",".089,.1522,.199,.231,.283,.3805",".109,.2083,.2833,.336,.421,.581",".1414,.3004,.424,.511,.652,.916",".193,.454,.659,.802,1.036,1.474",".082,.0894,.0937,.0964,.1004,.1072",".0844,.094,.0998,.1035,.1091,.1188",".0902,.1045,.1138,.12,.1297,.147",".1008,.1282,.148,.1615,.183,.2213",".1096,.1504,.1807,.201,.234,.294",".1224,.1856,.232,.264,.3164,.414",".1425,.2417,.3167,.369,.455,.615",".175,.334,.4575,.544,.685,.95",".2263,.487,.692,.836,1.07,1.508",".1053,.1148,.12,.1232,.1278,.135",".1082,.12,.1268,.131,.1372,.1473",".1153,.1318,.142,.1483,.1583,.176",".1276,.1566,.1765,.19,.2115,.25",".1372,.179,.2092,.2296,.262,.3224",".1507,.214,.2606,.2926,.345,.442",".171,.27,.345,.3975,.483,.643",".2034,.362,.486,.572,.714,.978",".2547,.516,.72,.864,1.098,1.536",".1355,.1492,.1565,.1608,.167,.176",".1404,.1563,.165,.17,.1774,.189",".1496,.1703,.182,.1893,.2004,.219",".165,.1977,.219,.233,.2544,.293",".176,.221,.252,.2723,.305,.365",".191,.2566,.303,.335,.387,.485",".213,.3125,.3875,.44,.525,.685",".246,.4045,.528,.615,.756,1.02",".297,.558,.763,.906,1.14,1.58",".1754,.1945,.2044,.2102,.2184,.2302",".1815,.2036,.215,.2217,.2312,.2456",".1934,.221,.236,.245,.258,.279",".2135,.2535,.277,.2916,.3134,.352",".2275,.279,.31,.331,.3634,.424",".2453,.3146,.361,.393,.446,.543",".2695,.3704,.446,.498,.584,.744",".3035,.4625,.586,.673,.814,1.079",".355,.616,.821,.964,1.198,1.637",".2244,.251,.265,.273,.284,.3",".232,.2626,.278,.2874,.3,.319",".2473,.285,.305,.3165,.333,.358",".274,.326,.353,.369,.391,.43",".292,.3545,.387,.407,.44,.5",".3146,.3905,.437,.469,.521,.619",".343,.446,.521,.574,.659,.82",".379,.538,.662,.748,.89,1.154",".43,.691,.896,1.04,1.274,1.712",".2826,.32,.339,.35,.366,.387",".292,.3344,.356,.368,.386,.411",".311,.363,.39,.405,.427,.456",".3455,.415,.448,.464,.486,.525",".3696,.448,.481,.502,.534,.595",".399,.484,.53,.563,.615,.713",".434,.539,.614,.666,.752,.912",".471,.63,.754,.84,.982,1.247",".522,.783,.989,1.132,1.366,1.805");
}
}
}
timing () {
related_pin : "RESET_B";
timing_sense : positive_unate;
timing_type : preset;
cell_rise (etwave_delay_7x9) {
values (".0788,.0867,.1044,.148,.1914,.2626,.382,.58,.91",".1043,.1121,.1298,.1737,.217,.2883,.407,.606,.936",".1265,.1348,.153,.197,.2404,.3116,.431,.629,.96",".1608,.17,.1892,.2343,.278,.3494,.468,.667,.997",".2096,.2206,.2425,.289,.333,.4046,.524,.722,1.053",".276,.29,.3166,.368,.413,.484,.603,.802,1.133",".364,.3814,.416,.477,.525,.599,.719,.918,1.248");
}
rise_transition (etwave_delay_7x9) {
values (".022,.0288,.0479,.106,.1675,.27,.443,.73,1.21",".022,.0288,.048,.106,.1675,.27,.443,.73,1.21",".0241,.03066,.0492,.1062,.1675,.27,.443,.73,1.21",".0283,.0347,.0525,.1084,.1688,.2707,.443,.73,1.21",".0363,.0428,.0593,.1119,.171,.272,.444,.731,1.21",".0488,.0563,.0728,.1205,.176,.2746,.445,.732,1.21",".0666,.076,.0954,.1402,.1907,.284,.451,.736,1.213");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".0628,.0718,.0771,.0805,.0857,.0954",".0665,.0777,.0845,.0889,.0958,.1094",".0733,.0899,.1007,.108,.1202,.145",".0857,.117,.14,.1564,.1843,.243",".0957,.1424,.1787,.2046,.249,.343",".1103,.1837,.242,.284,.356,.508",".1331,.2523,.348,.417,.535,.785",".1704,.3665,.524,.638,.832,1.246",".232,.557,.818,1.006,1.328,2.014",".0882,.0972,.1026,.106,.1112,.121",".0918,.103,.11,.1143,.1213,.1349",".0987,.1153,.1262,.1335,.1456,.1705",".1112,.1426,.1656,.182,.21,.2687",".1213,.168,.2043,.2303,.275,.369",".136,.2094,.268,.31,.3816,.534",".159,.278,.374,.4424,.56,.81",".196,.392,.55,.663,.858,1.271",".258,.583,.844,1.032,1.354,2.04",".1082,.1187,.1247,.1284,.134,.144",".1123,.125,.1324,.137,.1443,.1582",".1199,.138,.1492,.1567,.169,.1938",".1335,.1657,.189,.2053,.2332,.292",".1441,.1913,.2276,.2536,.298,.392",".159,.2327,.291,.333,.405,.557",".1822,.3014,.397,.466,.584,.834",".2195,.416,.573,.687,.881,1.295",".281,.606,.867,1.055,1.377,2.063",".1383,.1514,.1586,.163,.1693,.1804",".143,.1587,.1673,.1725,.1805,.195",".152,.173,.1853,.1932,.206,.2315",".1678,.2023,.226,.2427,.271,.33",".1793,.2285,.265,.2913,.336,.43",".1953,.27,.329,.371,.443,.595",".219,.339,.435,.503,.621,.872",".257,.453,.611,.725,.919,1.333",".319,.644,.905,1.093,1.415,2.1",".1796,.1974,.207,.2124,.2204,.2335",".1855,.2064,.2173,.224,.2333,.25",".197,.2237,.238,.247,.2607,.287",".217,.256,.281,.298,.3263,.386",".2303,.283,.32,.3464,.391,.486",".248,.325,.384,.426,.498,.651",".273,.394,.49,.559,.677,.927",".3114,.509,.667,.78,.975,1.388",".374,.699,.96,1.148,1.47,2.156",".235,.2593,.272,.2797,.2903,.307",".242,.2706,.2854,.294,.306,.326",".257,.2926,.311,.322,.338,.367",".2824,.331,.359,.377,.406,.4665",".3,.3606,.399,.426,.471,.566",".321,.404,.463,.506,.578,.731",".3494,.473,.57,.639,.757,1.008",".3894,.588,.746,.86,1.055,1.468",".452,.779,1.04,1.228,1.55,2.236",".3075,.3414,.359,.369,.384,.4054",".316,.3554,.3754,.387,.404,.429",".3345,.383,.408,.423,.4435,.478",".368,.433,.467,.488,.52,.582",".391,.468,.511,.54,.587,.683",".419,.515,.577,.621,.694,.848",".453,.587,.685,.754,.873,1.125",".499,.703,.862,.976,1.17,1.585",".564,.894,1.156,1.344,1.667,2.353");
}
}
}
timing () {
related_pin : "D";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (etwave_delay_7x9) {
values (".1777,.1855,.2033,.2473,.2906,.362,.481,.679,1.01",".21,.218,.2357,.28,.3233,.3946,.514,.712,1.042",".2334,.241,.259,.303,.3466,.418,.537,.735,1.065",".267,.275,.293,.337,.38,.4515,.57,.769,1.1",".3144,.322,.34,.384,.428,.499,.618,.816,1.146",".38,.388,.4055,.45,.493,.564,.683,.881,1.212",".469,.477,.495,.539,.582,.653,.772,.97,1.3");
}
rise_transition (etwave_delay_7x9) {
values (".0224,.0291,.0481,.1062,.1675,.27,.443,.73,1.21",".02235,.02915,.0482,.1061,.1675,.27,.443,.73,1.21",".02237,.02915,.0481,.106,.1675,.27,.443,.73,1.21",".02235,.02913,.0482,.106,.1675,.27,.443,.73,1.21",".0224,.0291,.0482,.1062,.1675,.27,.443,.73,1.21",".0225,.0292,.0483,.1062,.1675,.27,.443,.73,1.21",".02275,.02944,.0484,.1063,.1676,.27,.443,.73,1.21");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".161,.1705,.176,.1794,.1846,.1944",".165,.1764,.1833,.1878,.1948,.2084",".172,.1887,.1996,.207,.219,.244",".1847,.216,.239,.2556,.2835,.342",".195,.2416,.278,.304,.348,.442",".2094,.283,.341,.383,.455,.608",".2324,.3516,.447,.516,.634,.884",".2697,.466,.623,.737,.931,1.345",".3313,.656,.917,1.105,1.427,2.113",".1935,.203,.2083,.2117,.217,.227",".1972,.2088,.2157,.22,.227,.2408",".2044,.221,.232,.2394,.2516,.2765",".2173,.249,.272,.288,.316,.375",".2274,.2743,.3106,.3366,.381,.475",".242,.3156,.374,.416,.488,.64",".265,.384,.48,.549,.667,.917",".3024,.499,.656,.77,.964,1.378",".364,.689,.95,1.138,1.46,2.146",".217,.226,.2316,.235,.2403,.25",".2205,.232,.239,.2435,.2505,.264",".2277,.2445,.2554,.263,.275,.3",".2406,.272,.295,.3116,.3395,.398",".2507,.2976,.334,.36,.404,.498",".2654,.339,.397,.439,.511,.664",".2884,.4075,.503,.572,.69,.94",".3256,.522,.68,.793,.987,1.4",".387,.712,.973,1.161,1.483,2.17",".2505,.26,.2654,.269,.274,.284",".2543,.266,.273,.277,.284,.298",".2614,.278,.289,.2965,.3086,.3335",".2744,.306,.329,.345,.373,.432",".2844,.331,.3675,.3935,.438,.532",".299,.3725,.431,.473,.545,.697",".322,.441,.537,.606,.723,.974",".359,.555,.713,.827,1.021,1.435",".421,.746,1.007,1.195,1.517,2.203",".298,.307,.313,.316,.3214,.331",".3016,.313,.32,.3245,.3315,.345",".309,.3255,.3364,.344,.356,.381",".3215,.353,.376,.3925,.4204,.479",".332,.3786,.415,.441,.485,.579",".3464,.42,.478,.52,.592,.745",".369,.489,.584,.653,.771,1.021",".407,.603,.76,.874,1.068,1.482",".468,.793,1.054,1.242,1.564,2.25",".363,.3726,.378,.3815,.387,.397",".367,.3785,.3854,.39,.397,.4106",".374,.391,.402,.409,.421,.446",".387,.418,.4415,.458,.486,.545",".397,.444,.48,.506,.551,.645",".412,.485,.544,.586,.657,.81",".435,.554,.65,.718,.836,1.086",".472,.668,.826,.94,1.134,1.547",".534,.858,1.12,1.308,1.63,2.315",".452,.4615,.467,.471,.476,.486",".456,.4675,.4745,.479,.486,.5",".463,.48,.491,.498,.51,.535",".476,.507,.531,.547,.575,.634",".486,.533,.569,.595,.64,.734",".501,.574,.633,.675,.747,.9",".524,.643,.739,.807,.925,1.176",".561,.757,.915,1.028,1.223,1.637",".623,.948,1.209,1.397,1.72,2.404");
}
}
cell_fall (etwave_delay_7x9) {
values (".1545,.161,.1756,.211,.2455,.302,.397,.555,.818",".186,.1926,.2073,.243,.2774,.334,.429,.587,.85",".209,.2154,.23,.2656,.3,.357,.452,.61,.872",".2404,.247,.2617,.297,.332,.3885,.483,.641,.904",".282,.289,.3035,.339,.3735,.43,.525,.683,.946",".3354,.342,.357,.392,.427,.483,.578,.736,1",".399,.406,.4205,.456,.491,.547,.642,.8,1.063");
}
fall_transition (etwave_delay_7x9) {
values (".0174,.0227,.0373,.08,.1254,.2016,.3296,.543,.9",".0174,.02277,.0372,.0801,.1254,.2015,.3296,.543,.9",".01743,.02275,.0372,.0801,.1255,.2016,.3296,.543,.9",".01745,.0227,.0372,.0801,.1255,.2016,.3296,.543,.9",".01745,.0228,.0373,.08,.1254,.2015,.3296,.543,.9",".01757,.0229,.0372,.0801,.1254,.2016,.3296,.543,.9",".01785,.0232,.0376,.0802,.1255,.2016,.3296,.543,.9");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".1415,.1487,.153,.1558,.16,.1667",".1445,.1536,.1592,.1628,.1682,.1775",".1502,.1638,.1727,.1785,.1877,.204",".1604,.1863,.2047,.2174,.238,.276",".1688,.207,.2357,.2556,.288,.349",".181,.2403,.2864,.3186,.371,.469",".1997,.296,.371,.424,.51,.67",".23,.388,.512,.599,.74,1.005",".28,.541,.747,.89,1.125,1.563",".173,.1803,.1846,.1874,.1914,.1983",".176,.1852,.1908,.1944,.1998,.209",".1818,.1955,.2044,.21,.2194,.236",".1924,.218,.2366,.249,.2697,.308",".2006,.239,.2675,.2875,.32,.381",".2128,.272,.318,.3504,.403,.501",".2316,.3276,.403,.456,.541,.702",".262,.42,.544,.63,.772,1.037",".312,.573,.779,.922,1.157,1.595",".196,.203,.2074,.21,.2143,.221",".199,.208,.2136,.217,.2226,.232",".2046,.2183,.227,.233,.242,.2585",".215,.241,.2593,.272,.2926,.331",".2234,.2616,.29,.31,.343,.403",".2355,.295,.341,.373,.426,.524",".2543,.3504,.426,.478,.564,.725",".285,.443,.567,.653,.795,1.06",".335,.596,.801,.945,1.18,1.618",".2274,.2347,.239,.242,.246,.2526",".2304,.2396,.245,.249,.254,.2635",".236,.25,.259,.2646,.2737,.29",".2467,.2725,.291,.3036,.324,.3624",".255,.293,.322,.342,.3744,.435",".267,.3266,.3726,.405,.457,.555",".286,.382,.457,.51,.596,.756",".3164,.474,.598,.685,.827,1.091",".3666,.628,.833,.977,1.21,1.65",".269,.2765,.281,.2836,.2877,.2945",".272,.2814,.287,.2906,.296,.305",".278,.2917,.3006,.3064,.3156,.332",".2884,.314,.333,.3454,.366,.404",".297,.335,.364,.384,.416,.477",".309,.368,.414,.447,.499,.597",".328,.424,.499,.552,.638,.798",".358,.516,.64,.727,.868,1.133",".4085,.67,.875,1.019,1.253,1.692",".322,.3296,.334,.337,.341,.3476",".325,.3345,.34,.344,.349,.3584",".331,.345,.354,.3596,.369,.385",".3415,.3675,.386,.3986,.419,.457",".35,.388,.417,.437,.469,.53",".362,.4215,.468,.5,.552,.65",".381,.477,.552,.605,.691,.851",".411,.569,.693,.78,.922,1.186",".462,.723,.928,1.072,1.306,1.745",".386,.393,.398,.4006,.405,.412",".389,.398,.404,.408,.413,.4225",".395,.409,.418,.4235,.433,.449",".405,.431,.45,.4625,.483,.521",".414,.452,.481,.501,.533,.594",".426,.485,.531,.564,.616,.714",".445,.541,.616,.669,.755,.915",".475,.633,.757,.844,.986,1.25",".526,.787,.992,1.136,1.37,1.81");
}
}
}
}
pin (D) {
direction : "input";
capacitance : 0.001828;
rise_capacitance : 0.001816;
fall_capacitance : 0.00184;
rise_capacitance_range (0.001816, 0.00253);
fall_capacitance_range (0.00184, 0.00253);
timing () {
related_pin : "GATE_N";
timing_type : setup_rising;
fall_constraint (etwave_constraint_9x9) {
values (".0848,.072,.0693,.0708,.0776,.0957,.1222,.16,.212",".1157,.1027,.0995,.0996,.1044,.1183,.141,.173,.2183",".138,.125,.1212,.1202,.1238,.136,.1554,.1842,.225",".169,.1553,.1508,.1486,.1507,.1604,.177,.202,.2384",".196,.1813,.176,.173,.174,.1815,.1957,.218,.2503",".2308,.215,.209,.2045,.204,.2095,.221,.24,.2686",".2625,.246,.239,.233,.2318,.2353,.2447,.261,.287",".2934,.276,.268,.2614,.2587,.2607,.2685,.2824,.305",".3244,.306,.2975,.2894,.286,.286,.2925,.305,.3254");
}
}
timing () {
related_pin : "GATE_N";
timing_type : hold_rising;
rise_constraint (etwave_constraint_9x9) {
values ("-.0602,-.0289,-.0063,.0249,.0504,.0819,.1091,.1347,.1592","-.0926,-.0613,-.0389,-.0078,.0179,.0493,.0764,.1018,.126","-.116,-.0846,-.0619,-.0306,-.0048,.0269,.0539,.0792,.1033","-.1498,-.118,-.0953,-.0633,-.0372,-.0051,.0223,.0477,.0716","-.1802,-.1483,-.125,-.0929,-.0661,-.0334,-.0058,.0199,.0439","-.222,-.1896,-.166,-.1332,-.106,-.0724,-.0439,-.0177,.0067","-.2626,-.2298,-.206,-.1724,-.1443,-.1099,-.0806,-.0538,-.0287","-.305,-.272,-.2477,-.2135,-.1848,-.1493,-.1192,-.0916,-.0659","-.351,-.318,-.293,-.2583,-.229,-.1923,-.1612,-.1326,-.1061");
}
fall_constraint (etwave_constraint_9x9) {
values ("-.0782,-.0638,-.0569,-.0476,-.0404,-.0324,-.027,-.0242,-.0244","-.1098,-.0957,-.0888,-.0798,-.0727,-.0646,-.0591,-.056,-.0562","-.1326,-.1183,-.1115,-.1026,-.0956,-.0876,-.082,-.0787,-.0786","-.164,-.1492,-.1422,-.1335,-.1266,-.1188,-.1132,-.11,-.1096","-.1913,-.1758,-.1684,-.1595,-.1528,-.1452,-.1398,-.1365,-.136","-.2263,-.21,-.2022,-.193,-.1863,-.179,-.1736,-.1704,-.17","-.258,-.241,-.2327,-.223,-.216,-.209,-.204,-.201,-.2005","-.2894,-.2713,-.2624,-.2523,-.2453,-.238,-.233,-.2303,-.23","-.3204,-.301,-.292,-.281,-.274,-.2665,-.2617,-.259,-.259");
}
}
}
pin (GATE_N) {
direction : "input";
clock : true;
capacitance : 0.00207;
rise_capacitance : 0.002023;
fall_capacitance : 0.00212;
rise_capacitance_range (0.002023, 0.00293);
fall_capacitance_range (0.00212, 0.00292);
timing () {
related_pin : "GATE_N";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".1052,.1048,.1047,.1057,.1104,.1174,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (RESET_B) {
direction : "input";
capacitance : 0.002337;
rise_capacitance : 0.002246;
fall_capacitance : 0.00243;
rise_capacitance_range (0.002246, 0.00238);
fall_capacitance_range (0.00238, 0.00243);
timing () {
related_pin : "RESET_B";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".0748,.0798,.0859,.0926,.0998,.1144,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
}
}
