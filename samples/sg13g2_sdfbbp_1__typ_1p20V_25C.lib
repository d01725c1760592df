library (etwave_typ_1p20V_25C__sg13g2_sdfbbp_1) {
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
cell (sg13g2_sdfbbp_1) {
area : 63.504;
dont_touch : true;
dont_use : true;
ff (IQ, IQN) {
clear : "!RESET_B";
clear_preset_var1 : "H";
clear_preset_var2 : "L";
clocked_on : "CLK";
next_state : "(SCE*SCD)+(!SCE*D)";
preset : "!SET_B";
}
test_cell () {
pin (Q) {
direction : output;
function : "IQ";
signal_type : test_scan_out;
}
pin (Q_N) {
direction : output;
function : "IQN";
signal_type : test_scan_out_inverted;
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
pin (SET_B) {
direction : input;
}
ff (IQ, IQN) {
clear : "!RESET_B";
clear_preset_var1 : H;
clear_preset_var2 : L;
clocked_on : "CLK";
next_state : "D";
preset : "!SET_B";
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
values (".2854,.2924,.3084,.351,.394,.465,.584,.782,1.112",".32,.327,.343,.386,.429,.5,.619,.817,1.148",".349,.356,.372,.415,.458,.529,.648,.846,1.177",".392,.399,.415,.458,.501,.572,.691,.89,1.22",".451,.458,.474,.517,.56,.631,.75,.948,1.279",".529,.536,.552,.595,.638,.709,.828,1.026,1.357",".63,.637,.653,.696,.74,.81,.93,1.128,1.458");
}
rise_transition (etwave_delay_7x9) {
values (".02035,.0261,.0445,.1034,.1654,.268,.441,.728,1.208",".02037,.02616,.0445,.1033,.1653,.268,.441,.728,1.208",".02038,.02616,.0445,.1035,.1654,.268,.441,.728,1.208",".02037,.0261,.0445,.1035,.1654,.268,.441,.728,1.208",".02034,.02616,.0445,.1034,.1653,.268,.441,.728,1.208",".02037,.02614,.0445,.1035,.1654,.268,.441,.728,1.208",".02037,.02616,.04455,.1034,.1653,.268,.441,.728,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".2697,.279,.284,.287,.2916,.3003",".2734,.284,.2904,.2944,.3006,.313",".28,.295,.305,.312,.323,.347",".2915,.3206,.343,.359,.3865,.4445",".3006,.3456,.3814,.407,.451,.544",".3144,.387,.445,.486,.558,.71",".337,.455,.55,.619,.736,.986",".374,.57,.727,.84,1.034,1.447",".4356,.76,1.02,1.208,1.53,2.215",".3043,.3134,.3184,.3215,.326,.335",".308,.319,.325,.329,.335,.3475",".315,.33,.34,.3465,.358,.382",".3264,.3556,.378,.394,.4215,.48",".3356,.381,.416,.442,.486,.579",".3494,.422,.48,.521,.593,.744",".372,.49,.585,.654,.771,1.02",".409,.604,.762,.875,1.069,1.482",".471,.795,1.055,1.243,1.565,2.25",".3336,.3426,.3476,.351,.3554,.364",".337,.348,.354,.358,.3644,.377",".344,.359,.369,.376,.387,.411",".3556,.385,.407,.423,.451,.509",".365,.41,.446,.471,.515,.609",".3786,.451,.509,.551,.622,.774",".401,.52,.615,.683,.8,1.05",".438,.634,.791,.904,1.098,1.51",".5,.824,1.085,1.272,1.594,2.28",".3764,.3854,.3904,.3935,.398,.407",".38,.391,.397,.401,.407,.42",".387,.402,.412,.419,.43,.454",".3984,.428,.45,.466,.494,.551",".408,.453,.488,.514,.558,.651",".4214,.494,.552,.593,.665,.816",".444,.562,.658,.726,.843,1.093",".481,.677,.834,.947,1.14,1.554",".543,.867,1.128,1.315,1.637,2.32",".435,.444,.449,.4525,.457,.466",".439,.45,.456,.46,.466,.479",".446,.461,.471,.478,.489,.513",".457,.487,.509,.525,.553,.61",".467,.512,.547,.573,.617,.71",".48,.553,.611,.652,.724,.875",".503,.621,.717,.785,.902,1.152",".54,.736,.893,1.006,1.2,1.613",".602,.926,1.187,1.374,1.696,2.38",".513,.522,.527,.531,.535,.544",".517,.528,.534,.538,.544,.557",".524,.539,.549,.556,.567,.591",".535,.565,.587,.603,.63,.688",".545,.59,.625,.651,.695,.788",".558,.631,.689,.73,.802,.953",".581,.7,.794,.863,.98,1.23",".618,.814,.97,1.084,1.278,1.69",".68,1.004,1.264,1.452,1.774,2.46",".615,.624,.629,.632,.637,.645",".618,.629,.635,.639,.646,.658",".625,.64,.65,.657,.668,.692",".637,.666,.688,.704,.732,.79",".646,.691,.727,.752,.796,.89",".66,.732,.79,.832,.903,1.055",".682,.8,.896,.964,1.082,1.33",".719,.915,1.072,1.185,1.38,1.792",".781,1.105,1.366,1.553,1.875,2.56");
}
}
cell_fall (etwave_delay_7x9) {
values (".242,.248,.262,.2965,.331,.3875,.482,.64,.903",".275,.281,.295,.33,.3644,.421,.516,.674,.936",".303,.3095,.3235,.3584,.393,.449,.544,.702,.965",".3465,.353,.367,.402,.436,.493,.587,.745,1.008",".409,.415,.429,.464,.498,.555,.65,.807,1.07",".495,.501,.515,.55,.584,.641,.736,.893,1.156",".61,.616,.63,.665,.7,.756,.851,1.009,1.272");
}
fall_transition (etwave_delay_7x9) {
values (".01676,.0218,.036,.0791,.1247,.201,.329,.543,.899",".01674,.0218,.036,.0792,.1248,.201,.329,.543,.899",".01677,.0217,.0359,.079,.1247,.201,.329,.543,.899",".01676,.0218,.036,.079,.1247,.201,.329,.543,.899",".0168,.0218,.03604,.0791,.1247,.201,.329,.543,.899",".01684,.02185,.0359,.0791,.1248,.201,.329,.543,.899",".01692,.02187,.036,.079,.1247,.201,.329,.543,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".229,.2363,.2405,.243,.247,.2535",".232,.241,.2463,.2497,.255,.264",".2375,.2507,.259,.265,.274,.29",".247,.272,.29,.303,.323,.361",".255,.2925,.321,.341,.3734,.434",".267,.326,.372,.404,.456,.554",".285,.381,.456,.509,.595,.755",".3155,.473,.597,.684,.825,1.09",".3656,.627,.832,.975,1.21,1.648",".2623,.2694,.2737,.2763,.28,.2867",".2654,.274,.2795,.283,.288,.297",".271,.284,.2924,.298,.307,.323",".281,.3056,.324,.3363,.357,.3946",".2887,.326,.3546,.3745,.407,.467",".3003,.359,.405,.437,.49,.587",".319,.415,.49,.542,.628,.788",".349,.507,.631,.717,.859,1.123",".399,.66,.865,1.01,1.243,1.68",".2906,.2977,.302,.3045,.3084,.315",".2935,.3024,.308,.311,.3163,.325",".299,.312,.321,.326,.335,.3514",".309,.334,.352,.365,.385,.423",".317,.3544,.383,.403,.435,.496",".329,.388,.434,.466,.518,.616",".347,.443,.518,.571,.657,.817",".3774,.535,.659,.746,.887,1.152",".4275,.689,.894,1.037,1.272,1.71",".334,.341,.345,.348,.352,.358",".337,.346,.351,.3544,.3596,.3685",".342,.3554,.364,.3696,.3785,.395",".352,.377,.3954,.408,.4284,.466",".36,.398,.426,.446,.479,.539",".372,.431,.477,.509,.561,.659",".3904,.486,.561,.614,.7,.86",".421,.578,.702,.789,.93,1.195",".471,.732,.937,1.08,1.315,1.753",".396,.403,.407,.41,.414,.42",".399,.408,.413,.417,.422,.431",".4045,.418,.426,.432,.441,.457",".414,.4395,.458,.47,.491,.528",".4224,.46,.488,.508,.541,.601",".434,.493,.539,.571,.623,.721",".453,.548,.624,.676,.762,.922",".483,.64,.764,.851,.993,1.257",".533,.794,1,1.143,1.377,1.816",".482,.489,.493,.496,.5,.506",".485,.494,.499,.503,.508,.517",".4905,.504,.512,.518,.527,.543",".5,.525,.544,.556,.577,.615",".508,.546,.574,.594,.627,.687",".52,.579,.625,.657,.71,.807",".539,.634,.71,.762,.848,1.008",".569,.727,.85,.937,1.079,1.343",".619,.88,1.085,1.23,1.463,1.9",".597,.604,.609,.611,.615,.622",".6,.609,.615,.618,.623,.632",".606,.619,.627,.633,.642,.658",".616,.641,.659,.671,.692,.73",".624,.661,.69,.71,.742,.802",".635,.694,.74,.772,.825,.922",".654,.75,.825,.878,.963,1.123",".684,.842,.966,1.053,1.194,1.459",".734,.995,1.2,1.344,1.58,2.017");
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
values (".2854,.2924,.3084,.351,.394,.465,.584,.782,1.113",".32,.327,.343,.386,.429,.5,.619,.817,1.148",".349,.356,.372,.415,.458,.529,.648,.846,1.177",".392,.399,.415,.458,.501,.572,.691,.89,1.22",".451,.458,.474,.517,.56,.631,.75,.948,1.279",".529,.536,.552,.595,.638,.709,.828,1.026,1.357",".63,.637,.653,.696,.74,.81,.93,1.128,1.458");
}
rise_transition (etwave_delay_7x9) {
values (".02035,.0261,.0445,.1034,.1654,.268,.441,.728,1.208",".02037,.02616,.0445,.1033,.1653,.268,.441,.728,1.208",".02038,.02616,.0445,.1035,.1654,.268,.441,.728,1.208",".02037,.0261,.0445,.1035,.1654,.268,.441,.728,1.208",".02034,.02616,.0445,.1034,.1653,.268,.441,.728,1.208",".02037,.02614,.0445,.1035,.1654,.268,.441,.728,1.208",".02037,.02616,.04455,.1034,.1653,.268,.441,.728,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".27,.279,.284,.287,.2916,.3003",".2735,.284,.2904,.2944,.3006,.313",".28,.295,.305,.312,.323,.347",".2915,.3206,.343,.359,.3865,.4445",".3006,.3456,.3814,.407,.451,.544",".3144,.387,.445,.486,.558,.71",".337,.455,.55,.619,.736,.986",".374,.57,.727,.84,1.034,1.447",".436,.76,1.02,1.208,1.53,2.215",".3043,.3134,.3184,.3215,.326,.335",".308,.319,.325,.329,.335,.3475",".315,.33,.34,.3466,.358,.382",".3264,.3556,.378,.394,.4215,.48",".3356,.381,.416,.442,.486,.579",".3494,.422,.48,.521,.593,.744",".372,.49,.585,.654,.771,1.02",".409,.604,.762,.875,1.069,1.482",".471,.795,1.055,1.243,1.565,2.25",".3336,.3426,.3476,.351,.3554,.364",".337,.348,.354,.358,.3644,.377",".344,.359,.369,.376,.387,.411",".3556,.385,.407,.423,.451,.509",".365,.41,.446,.471,.515,.609",".3786,.451,.509,.551,.622,.774",".401,.52,.615,.683,.8,1.05",".438,.634,.791,.904,1.098,1.51",".5,.824,1.085,1.272,1.594,2.28",".3764,.3854,.3904,.3935,.398,.407",".38,.391,.397,.401,.407,.42",".387,.402,.412,.419,.43,.454",".3984,.428,.45,.466,.494,.551",".408,.453,.4885,.514,.558,.651",".4214,.494,.552,.593,.665,.816",".444,.562,.658,.726,.843,1.093",".481,.677,.834,.947,1.14,1.554",".543,.867,1.128,1.315,1.637,2.32",".435,.444,.449,.4525,.457,.466",".439,.45,.456,.46,.466,.479",".446,.461,.471,.478,.489,.513",".457,.487,.509,.525,.553,.61",".467,.512,.547,.573,.617,.71",".48,.553,.611,.652,.724,.875",".503,.621,.717,.785,.902,1.152",".54,.736,.893,1.006,1.2,1.613",".602,.926,1.187,1.374,1.696,2.38",".513,.522,.527,.531,.535,.544",".517,.528,.534,.538,.544,.557",".524,.539,.549,.556,.567,.591",".535,.565,.587,.603,.63,.688",".545,.59,.625,.651,.695,.788",".558,.631,.689,.73,.802,.953",".581,.7,.794,.863,.98,1.23",".618,.814,.97,1.084,1.278,1.69",".68,1.004,1.264,1.452,1.774,2.46",".615,.624,.629,.632,.637,.645",".618,.629,.635,.639,.646,.658",".625,.64,.65,.657,.668,.692",".637,.666,.688,.704,.732,.79",".646,.691,.727,.752,.796,.89",".66,.732,.79,.832,.903,1.055",".682,.8,.896,.964,1.082,1.33",".719,.915,1.072,1.185,1.38,1.792",".781,1.105,1.366,1.553,1.875,2.56");
}
}
cell_fall (etwave_delay_7x9) {
values (".242,.248,.262,.2965,.331,.3875,.482,.64,.903",".275,.281,.295,.33,.3644,.421,.516,.674,.936",".303,.3095,.3235,.3584,.393,.449,.544,.702,.965",".3464,.353,.367,.402,.436,.493,.587,.745,1.008",".409,.415,.429,.464,.498,.555,.65,.807,1.07",".495,.501,.515,.55,.584,.641,.736,.893,1.156",".61,.616,.63,.665,.7,.756,.851,1.009,1.272");
}
fall_transition (etwave_delay_7x9) {
values (".01676,.0218,.03596,.0791,.1247,.201,.329,.543,.899",".01674,.0218,.036,.0792,.1248,.201,.329,.543,.899",".01677,.0217,.0359,.079,.1247,.201,.329,.543,.899",".01676,.0218,.036,.079,.1247,.201,.329,.543,.899",".0168,.0218,.03604,.0791,.1247,.201,.329,.543,.899",".01684,.02185,.0359,.0791,.1248,.201,.329,.543,.899",".01692,.02187,.036,.079,.1247,.201,.329,.543,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".229,.2363,.2405,.243,.247,.2536",".232,.241,.2464,.25,.255,.264",".2375,.2507,.259,.265,.274,.29",".247,.272,.29,.303,.323,.361",".255,.2925,.321,.341,.3734,.434",".267,.326,.372,.404,.456,.554",".285,.381,.456,.509,.595,.755",".3155,.473,.597,.684,.825,1.09",".3656,.627,.832,.976,1.21,1.648",".2623,.2694,.2737,.2763,.28,.287",".2654,.274,.2795,.283,.288,.297",".271,.284,.2924,.298,.307,.323",".281,.3057,.324,.3363,.357,.3946",".2887,.326,.3546,.3745,.407,.467",".3003,.359,.405,.437,.49,.587",".319,.415,.49,.542,.628,.788",".349,.507,.631,.717,.859,1.123",".399,.66,.865,1.01,1.243,1.68",".2906,.2977,.302,.3045,.3084,.315",".2935,.3024,.308,.311,.3163,.325",".299,.312,.321,.326,.335,.3514",".309,.334,.352,.365,.385,.423",".317,.3544,.383,.403,.435,.496",".329,.388,.434,.466,.518,.616",".347,.443,.518,.571,.656,.817",".3774,.535,.659,.746,.887,1.152",".4275,.689,.894,1.037,1.272,1.71",".334,.341,.345,.348,.352,.358",".337,.346,.351,.3544,.3596,.3685",".342,.3554,.364,.3696,.3785,.395",".352,.377,.3954,.408,.428,.466",".36,.398,.426,.446,.479,.539",".372,.431,.477,.509,.561,.659",".3904,.486,.561,.614,.7,.86",".421,.578,.702,.789,.93,1.195",".471,.732,.937,1.08,1.315,1.753",".396,.403,.407,.41,.414,.42",".399,.408,.413,.417,.422,.431",".4045,.418,.426,.432,.441,.457",".414,.439,.458,.47,.491,.528",".4224,.46,.488,.508,.541,.601",".434,.493,.539,.571,.623,.721",".453,.548,.624,.676,.762,.922",".483,.64,.764,.851,.993,1.257",".533,.794,1,1.143,1.377,1.816",".482,.489,.493,.496,.5,.506",".485,.494,.499,.503,.508,.517",".49,.504,.512,.518,.527,.543",".5,.525,.544,.556,.577,.615",".508,.546,.574,.594,.627,.687",".52,.579,.625,.657,.71,.807",".539,.634,.71,.762,.848,1.008",".569,.727,.85,.937,1.079,1.343",".619,.88,1.085,1.23,1.463,1.9",".597,.604,.609,.611,.615,.622",".6,.609,.615,.618,.623,.632",".606,.619,.627,.633,.642,.658",".616,.641,.659,.671,.692,.73",".624,.661,.69,.71,.742,.802",".635,.694,.74,.772,.825,.922",".654,.75,.825,.877,.963,1.123",".684,.842,.966,1.053,1.194,1.458",".734,.995,1.2,1.344,1.58,2.017");
}
}
}
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
cell_rise (etwave_delay_7x9) {
values (".2854,.2924,.3084,.351,.394,.465,.584,.782,1.113",".32,.327,.343,.386,.429,.5,.619,.817,1.148",".349,.356,.372,.415,.458,.529,.648,.846,1.177",".392,.399,.415,.458,.501,.572,.691,.89,1.22",".451,.458,.474,.517,.56,.631,.75,.948,1.279",".529,.536,.552,.595,.638,.709,.828,1.026,1.357",".63,.637,.653,.696,.74,.81,.93,1.128,1.458");
}
rise_transition (etwave_delay_7x9) {
values (".02035,.0261,.0445,.1034,.1654,.268,.441,.728,1.208",".02037,.02616,.0445,.1033,.1653,.268,.441,.728,1.208",".02038,.02616,.0445,.1035,.1654,.268,.441,.728,1.208",".02037,.0261,.0445,.1035,.1654,.268,.441,.728,1.208",".02034,.02616,.0445,.1034,.1653,.268,.441,.728,1.208",".02037,.02614,.0445,.1035,.1654,.268,.441,.728,1.208",".02037,.02616,.04455,.1034,.1653,.268,.441,.728,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".27,.279,.284,.287,.2916,.3003",".2735,.284,.2904,.2944,.3006,.313",".28,.295,.305,.312,.323,.347",".2915,.3206,.343,.359,.3865,.4445",".3006,.3456,.3814,.407,.451,.544",".3144,.387,.445,.486,.558,.71",".337,.455,.55,.619,.736,.986",".374,.57,.727,.84,1.034,1.447",".436,.76,1.02,1.208,1.53,2.215",".3043,.3134,.3184,.3215,.326,.335",".308,.319,.325,.329,.335,.3475",".315,.33,.34,.3466,.358,.382",".3264,.3556,.378,.394,.4215,.48",".3356,.381,.416,.442,.486,.579",".3494,.422,.48,.521,.593,.744",".372,.49,.585,.654,.771,1.02",".409,.604,.762,.875,1.069,1.482",".471,.795,1.055,1.243,1.565,2.25",".3336,.3426,.3476,.351,.3554,.364",".337,.348,.354,.358,.3644,.377",".344,.359,.369,.376,.387,.411",".3556,.385,.407,.423,.451,.509",".365,.41,.446,.471,.515,.609",".3786,.451,.509,.551,.622,.774",".401,.52,.615,.683,.8,1.05",".438,.634,.791,.904,1.098,1.51",".5,.824,1.085,1.272,1.594,2.28",".3764,.3854,.3904,.3935,.398,.407",".38,.391,.397,.401,.407,.42",".387,.402,.412,.419,.43,.454",".3984,.428,.45,.466,.494,.551",".408,.453,.4885,.514,.558,.651",".4214,.494,.552,.593,.665,.816",".444,.562,.658,.726,.843,1.093",".481,.677,.834,.947,1.14,1.554",".543,.867,1.128,1.315,1.637,2.32",".435,.444,.449,.4525,.457,.466",".439,.45,.456,.46,.466,.479",".446,.461,.471,.478,.489,.513",".457,.487,.509,.525,.553,.61",".467,.512,.547,.573,.617,.71",".48,.553,.611,.652,.724,.875",".503,.621,.717,.785,.902,1.152",".54,.736,.893,1.006,1.2,1.613",".602,.926,1.187,1.374,1.696,2.38",".513,.522,.527,.531,.535,.544",".517,.528,.534,.538,.544,.557",".524,.539,.549,.556,.567,.591",".535,.565,.587,.603,.63,.688",".545,.59,.625,.651,.695,.788",".558,.631,.689,.73,.802,.953",".581,.7,.794,.863,.98,1.23",".618,.814,.97,1.084,1.278,1.69",".68,1.004,1.264,1.452,1.774,2.46",".615,.624,.629,.632,.637,.645",".618,.629,.635,.639,.646,.658",".625,.64,.65,.657,.668,.692",".637,.666,.688,.704,.732,.79",".646,.691,.727,.752,.796,.89",".66,.732,.79,.832,.903,1.055",".682,.8,.896,.964,1.082,1.33",".719,.915,1.072,1.185,1.38,1.792",".781,1.105,1.366,1.553,1.875,2.56");
}
}
cell_fall (etwave_delay_7x9) {
values (".242,.248,.262,.2965,.331,.3875,.482,.64,.903",".275,.281,.295,.33,.3644,.421,.516,.674,.936",".303,.3095,.3235,.3584,.393,.449,.544,.702,.965",".3465,.353,.367,.402,.436,.493,.587,.745,1.008",".409,.415,.429,.464,.498,.555,.65,.807,1.07",".495,.501,.515,.55,.584,.641,.736,.893,1.156",".61,.616,.63,.665,.7,.756,.851,1.009,1.272");
}
fall_transition (etwave_delay_7x9) {
values (".01676,.0218,.036,.0791,.1247,.201,.329,.543,.899",".01674,.0218,.036,.0792,.1248,.201,.329,.543,.899",".01677,.0217,.0359,.079,.1247,.201,.329,.543,.899",".01676,.0218,.036,.079,.1247,.201,.329,.543,.899",".0168,.0218,.03604,.0791,.1247,.201,.329,.543,.899",".01684,.02185,.0359,.0791,.1248,.201,.329,.543,.899",".01692,.02187,.036,.079,.1247,.201,.329,.543,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".229,.2363,.2405,.243,.247,.2536",".232,.241,.2464,.25,.255,.264",".2375,.2507,.259,.265,.274,.29",".247,.272,.29,.303,.323,.361",".255,.2925,.321,.341,.3734,.434",".267,.326,.372,.404,.456,.554",".285,.381,.456,.509,.595,.755",".3155,.473,.597,.684,.825,1.09",".3656,.627,.832,.976,1.21,1.648",".2623,.2694,.2737,.2763,.28,.287",".2654,.274,.2795,.283,.288,.297",".271,.284,.2924,.298,.307,.323",".281,.3057,.324,.3363,.357,.3946",".2887,.326,.3546,.3745,.407,.467",".3003,.359,.405,.437,.49,.587",".319,.415,.49,.542,.628,.788",".349,.507,.631,.717,.859,1.123",".399,.66,.865,1.01,1.243,1.68",".2906,.2977,.302,.3045,.3084,.315",".2935,.3024,.308,.311,.3163,.325",".299,.312,.321,.326,.335,.3514",".309,.334,.352,.365,.385,.423",".317,.3544,.383,.403,.435,.496",".329,.388,.434,.466,.518,.616",".347,.443,.518,.571,.657,.817",".3774,.535,.659,.746,.887,1.152",".4275,.689,.894,1.037,1.272,1.71",".334,.341,.345,.348,.352,.358",".337,.346,.351,.3544,.3596,.3685",".342,.3554,.364,.3696,.3785,.395",".352,.377,.3954,.408,.4284,.466",".36,.398,.426,.446,.479,.539",".372,.431,.477,.509,.561,.659",".3904,.486,.561,.614,.7,.86",".421,.578,.702,.789,.93,1.195",".471,.732,.937,1.08,1.315,1.753",".396,.403,.407,.41,.414,.42",".399,.408,.413,.417,.422,.431",".4045,.418,.426,.432,.441,.457",".414,.4395,.458,.47,.491,.528",".4224,.46,.488,.508,.541,.601",".434,.493,.539,.571,.623,.721",".453,.548,.624,.676,.762,.922",".483,.64,.764,.851,.993,1.257",".533,.794,1,1.143,1.377,1.816",".482,.489,.493,.496,.5,.506",".485,.494,.499,.503,.508,.517",".4905,.504,.512,.518,.527,.543",".5,.525,.544,.556,.577,.615",".508,.546,.574,.594,.627,.687",".52,.579,.625,.657,.71,.807",".539,.634,.71,.762,.848,1.008",".569,.727,.85,.937,1.079,1.343",".619,.88,1.085,1.23,1.463,1.9",".597,.604,.609,.611,.615,.622",".6,.609,.615,.618,.623,.632",".606,.619,.627,.633,.642,.658",".616,.641,.659,.671,.692,.73",".624,.661,.69,.71,.742,.802",".635,.694,.74,.772,.825,.922",".654,.75,.825,.878,.963,1.123",".684,.842,.966,1.053,1.194,1.459",".734,.995,1.2,1.344,1.58,2.017");
}
}
}
timing () {
related_pin : "RESET_B";
timing_sense : positive_unate;
timing_type : clear;
cell_fall (etwave_delay_7x9) {
values (".186,.1923,.2063,.241,.275,.332,.427,.584,.847",".2193,.2257,.24,.2746,.309,.366,.46,.618,.881",".2497,.256,.27,.305,.3395,.396,.491,.649,.911",".297,.3034,.3175,.3524,.387,.4435,.538,.696,.959",".363,.3695,.384,.419,.453,.51,.604,.762,1.025",".4505,.457,.471,.506,.541,.597,.692,.85,1.113",".561,.568,.582,.617,.652,.708,.803,.96,1.224");
}
fall_transition (etwave_delay_7x9) {
values (".01718,.02214,.0363,.0793,.125,.201,.329,.543,.899",".0172,.02214,.0363,.0793,.1249,.201,.329,.543,.899",".01723,.0221,.0363,.0794,.125,.201,.329,.543,.899",".0173,.0222,.0363,.0793,.125,.201,.329,.543,.899",".01753,.0224,.0364,.0794,.125,.201,.329,.543,.899",".01814,.02298,.03684,.0796,.125,.201,.329,.543,.899",".0196,.02415,.0375,.0798,.1251,.2012,.329,.543,.899");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".9,.7,.55,.45,.3,.1");
values (".173,.1803,.1846,.1873,.1913,.198",".176,.185,.1906,.194,.1993,.2083",".1816,.195,.2035,.209,.218,.234",".191,.2164,.2345,.247,.2676,.3056",".199,.237,.2654,.2853,.318,.378",".211,.27,.316,.348,.4005,.498",".2295,.3254,.4006,.453,.539,.699",".2597,.4175,.541,.628,.77,1.034",".31,.571,.776,.92,1.154,1.592",".2063,.2137,.218,.2207,.2247,.2313",".2094,.2185,.224,.2274,.2327,.2417",".215,.2284,.237,.2426,.2516,.2677",".225,.25,.2684,.281,.3015,.3394",".233,.2706,.299,.319,.3516,.412",".245,.304,.35,.382,.434,.532",".2633,.359,.4344,.487,.573,.733",".2936,.451,.575,.662,.803,1.068",".344,.605,.81,.954,1.188,1.626",".2366,.244,.2483,.251,.255,.2615",".2397,.249,.2543,.258,.263,.272",".2453,.2587,.2673,.273,.282,.298",".2554,.2806,.299,.3114,.332,.37",".2634,.301,.3296,.3496,.382,.442",".275,.334,.38,.412,.465,.562",".294,.39,.465,.517,.603,.763",".324,.482,.606,.692,.834,1.098",".374,.635,.84,.984,1.218,1.657",".284,.2913,.2957,.2984,.3024,.309",".287,.296,.3017,.305,.3104,.3194",".293,.306,.315,.3204,.3293,.3455",".303,.328,.346,.359,.379,.417",".311,.3484,.377,.397,.429,.49",".3226,.382,.428,.46,.512,.61",".341,.437,.512,.565,.65,.811",".3714,.529,.653,.74,.881,1.146",".4216,.683,.888,1.032,1.266,1.704",".35,.357,.362,.3645,.3686,.375",".353,.362,.368,.371,.3766,.386",".3586,.372,.381,.3866,.3956,.412",".369,.394,.412,.425,.4455,.483",".377,.415,.443,.463,.496,.556",".389,.448,.494,.526,.578,.676",".407,.503,.578,.631,.717,.877",".438,.595,.72,.806,.947,1.212",".488,.749,.954,1.098,1.332,1.77",".4365,.4445,.449,.452,.456,.463",".44,.4495,.455,.459,.464,.473",".446,.46,.468,.474,.483,.499",".456,.482,.5,.513,.533,.571",".464,.502,.531,.551,.583,.644",".476,.535,.581,.614,.666,.764",".495,.591,.666,.719,.804,.965",".525,.683,.807,.894,1.035,1.3",".575,.836,1.042,1.185,1.42,1.858",".545,.554,.559,.562,.567,.574",".549,.56,.566,.57,.575,.584",".555,.57,.579,.585,.594,.61",".566,.592,.611,.623,.644,.682",".575,.613,.642,.662,.694,.754",".587,.646,.692,.725,.777,.874",".606,.702,.777,.83,.915,1.076",".636,.794,.918,1.005,1.146,1.41",".686,.947,1.153,1.296,1.53,1.97");
}
}
}
timing () {
related_pin : "SET_B";
timing_sense : negative_unate;
timing_type : preset;
cell_rise (etwave_delay_7x9) {
values (".1118,.1183,.134,.1762,.2194,.2904,.409,.608,.938",".1448,.1513,.167,.2097,.253,.324,.443,.641,.971",".1768,.1833,.199,.242,.285,.356,.475,.673,1.003",".2276,.2344,.25,.293,.336,.407,.526,.724,1.054",".297,.3044,.3205,.363,.406,.477,.596,.794,1.125",".386,.394,.411,.453,.496,.567,.686,.884,1.215",".495,.504,.524,.567,.61,.68,.799,.997,1.328");
}
rise_transition (etwave_delay_7x9) {
values (".01736,.0237,.0433,.103,.1652,.268,.441,.728,1.208",".01738,.02375,.0433,.103,.165,.268,.441,.728,1.208",".01755,.02385,.0433,.1031,.1652,.268,.441,.728,1.208",".01917,.0251,.0438,.1032,.1653,.268,.441,.728,1.208",".0222,.02744,.0452,.1035,.1654,.268,.441,.728,1.208",".02705,.032,.048,.1043,.1657,.2684,.441,.728,1.208",".03374,.03875,.0529,.1061,.1664,.2686,.441,.728,1.208");
ecsm_waveform_set (etwave_delay_7x9) {
index_1 (".1,.3,.45,.55,.7,.9");
values (".0994,.1064,.1105,.1131,.1173,.1254",".1025,.111,.1165,.1201,.126,.138",".1078,.1212,.1307,.1374,.1486,.1723",".1178,.146,.1684,.1844,.212,.27",".1264,.171,.2068,.2324,.2764,.3696",".14,.212,.27,.3117,.383,.535",".1622,.2806,.376,.444,.562,.811",".1993,.395,.552,.665,.86,1.272",".261,.585,.846,1.033,1.355,2.04",".1325,.1394,.1435,.146,.1503,.1584",".1355,.144,.1496,.1532,.159,.171",".141,.1544,.164,.1705,.1818,.2054",".1512,.1796,.202,.218,.2453,.3033",".16,.2045,.2402,.266,.31,.403",".1734,.2456,.3035,.345,.4166,.568",".1957,.314,.409,.478,.595,.845",".233,.428,.586,.699,.893,1.305",".2944,.619,.88,1.067,1.39,2.073",".1642,.1713,.1755,.178,.1823,.1905",".1672,.176,.1815,.185,.191,.203",".1727,.1864,.196,.2025,.214,.2373",".1832,.2117,.234,.25,.2774,.335",".192,.2367,.2724,.298,.342,.435",".2056,.278,.3356,.377,.449,.6",".228,.346,.4415,.51,.627,.877",".265,.4605,.618,.731,.925,1.338",".3266,.651,.911,1.1,1.42,2.106",".213,.2215,.226,.229,.2335,.242",".2166,.2266,.2325,.2363,.2423,.2544",".2227,.2373,.247,.2536,.265,.2886",".234,.2626,.285,.301,.328,.386",".243,.2876,.323,.349,.393,.486",".2565,.3287,.3866,.428,.5,.651",".279,.397,.492,.561,.678,.928",".316,.511,.669,.782,.976,1.39",".3775,.702,.962,1.15,1.472,2.157",".279,.29,.2955,.299,.304,.313",".2834,.296,.3024,.3065,.313,.325",".291,.307,.317,.324,.3353,.359",".303,.333,.355,.371,.3985,.4565",".3126,.358,.3934,.419,.463,.556",".3265,.399,.457,.498,.57,.721",".349,.467,.563,.631,.748,.998",".386,.582,.739,.852,1.046,1.46",".448,.772,1.033,1.22,1.542,2.227",".3636,.377,.384,.388,.3934,.403",".369,.384,.3916,.396,.403,.415",".377,.396,.407,.414,.426,.45",".391,.423,.445,.461,.489,.547",".4015,.448,.484,.509,.553,.647",".416,.489,.547,.589,.66,.812",".439,.557,.653,.721,.838,1.088",".476,.672,.829,.942,1.136,1.55",".538,.862,1.123,1.31,1.632,2.317",".466,.483,.492,.497,.504,.516",".472,.492,.502,.507,.516,.53",".483,.507,.52,.527,.54,.564",".501,.535,.559,.575,.602,.66",".513,.561,.597,.623,.667,.76",".528,.602,.66,.702,.773,.925",".551,.67,.766,.834,.951,1.2",".589,.785,.942,1.055,1.25,1.662",".65,.975,1.235,1.423,1.745,2.43");
}
}
}
}
pin (Q_N) {
direction : output;
function : "IQN";
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
when : "!SCE";
sdf_cond : "SCE == 1'b0";
cell_rise (etwave_delay_7x9) {
values (".2064,.2153,.2353,.2815,.3255,.397,.516,.714,1.045",".2396,.2485,.2685,.315,.359,.43,.55,.748,1.078",".268,.277,.297,.3434,.3874,.459,.578,.776,1.106",".311,.32,.34,.387,.431,.502,.621,.82,1.15",".373,.382,.402,.449,.493,.564,.683,.882,1.212",".459,.468,.488,.535,.579,.65,.77,.968,1.298",".574,.583,.603,.65,.694,.765,.885,1.083,1.413");
}
rise_transition (etwave_delay_7x9) {
values (".02624,.0337,.0534,.1102,.17,.2716,.444,.731,1.21",".0262,.0337,.0534,.1101,.17,.2716,.4435,.731,1.21",".0262,.0337,.0534,.1102,.17,.2716,.444,.731,1.21",".02624,.03374,.0533,.1102,.17,.2716,.444,.731,1.21",".02635,.0338,.0533,.1102,.17,.2716,.4435,.731,1.21",".0266,.034,.0536,.1103,.1702,.2716,.444,.731,1.21",".02725,.0346,.054,.1105,.1703,.2716,.444,.731,1.21");
}
cell_fall (etwave_delay_7x9) {
values (".243,.2533,.2754,.321,.3594,.418,.513,.671,.934",".2776,.288,.31,.356,.394,.453,.548,.706,.97",".307,.317,.3394,.385,.424,.482,.578,.736,.999",".3496,.36,.382,.428,.4665,.525,.62,.779,1.042",".409,.419,.441,.487,.525,.584,.68,.837,1.1",".487,.497,.519,.565,.603,.662,.757,.915,1.178",".588,.598,.62,.666,.705,.763,.859,1.017,1.28");
}
fall_transition (etwave_delay_7x9) {
values (".0317,.03895,.0561,.0978,.1394,.2108,.335,.547,.903",".03174,.03894,.0561,.0979,.1394,.2108,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.0389,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.03895,.0561,.0979,.1393,.2108,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2108,.335,.547,.903");
}
}
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
when : "SCE";
sdf_cond : "SCE == 1'b1";
cell_rise (etwave_delay_7x9) {
values (".2064,.2153,.2353,.2815,.3255,.397,.516,.714,1.045",".2396,.2485,.2685,.315,.359,.43,.55,.748,1.078",".268,.277,.297,.3434,.3874,.459,.578,.776,1.106",".311,.32,.34,.387,.431,.502,.621,.82,1.15",".373,.382,.402,.449,.493,.564,.683,.882,1.212",".459,.468,.488,.535,.579,.65,.77,.968,1.298",".574,.583,.603,.65,.694,.765,.885,1.083,1.413");
}
rise_transition (etwave_delay_7x9) {
values (".02624,.0337,.0534,.1102,.17,.2716,.444,.731,1.21",".0262,.0337,.0534,.1101,.17,.2716,.4435,.731,1.21",".0262,.0337,.0534,.1102,.17,.2716,.444,.731,1.21",".02624,.03374,.0533,.1102,.17,.2716,.444,.731,1.21",".02635,.0338,.0533,.1102,.17,.2716,.4435,.731,1.21",".0266,.034,.0536,.1103,.1702,.2716,.444,.731,1.21",".02725,.0346,.054,.1105,.1703,.2716,.444,.731,1.21");
}
cell_fall (etwave_delay_7x9) {
values (".243,.2533,.2754,.321,.3594,.418,.513,.671,.934",".2776,.288,.31,.356,.3944,.453,.548,.706,.97",".307,.317,.3394,.385,.424,.482,.578,.736,.999",".3496,.36,.382,.428,.4665,.525,.62,.779,1.042",".409,.419,.441,.487,.525,.584,.68,.837,1.1",".487,.497,.519,.565,.603,.662,.757,.915,1.178",".588,.598,.62,.666,.705,.763,.859,1.017,1.28");
}
fall_transition (etwave_delay_7x9) {
values (".0317,.03895,.0561,.0978,.1394,.2108,.335,.547,.903",".03174,.03894,.0561,.0979,.1394,.2108,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.0389,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.03895,.0561,.0979,.1393,.2108,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2108,.335,.547,.903");
}
}
timing () {
related_pin : "CLK";
timing_sense : non_unate;
timing_type : rising_edge;
cell_rise (etwave_delay_7x9) {
values (".2064,.2153,.2353,.2815,.3255,.397,.516,.714,1.045",".2396,.2485,.2685,.315,.359,.43,.55,.748,1.078",".268,.277,.297,.3434,.3874,.459,.578,.776,1.106",".311,.32,.34,.387,.431,.502,.621,.82,1.15",".373,.382,.402,.449,.493,.564,.683,.882,1.212",".459,.468,.488,.535,.579,.65,.77,.968,1.298",".574,.583,.603,.65,.694,.765,.885,1.083,1.413");
}
rise_transition (etwave_delay_7x9) {
values (".02624,.0337,.0534,.1102,.17,.2716,.444,.731,1.21",".0262,.0337,.0534,.1101,.17,.2716,.4435,.731,1.21",".0262,.0337,.0534,.1102,.17,.2716,.444,.731,1.21",".02624,.03374,.0533,.1102,.17,.2716,.444,.731,1.21",".02635,.0338,.0533,.1102,.17,.2716,.4435,.731,1.21",".0266,.034,.0536,.1103,.1702,.2716,.444,.731,1.21",".02725,.0346,.054,.1105,.1703,.2716,.444,.731,1.21");
}
cell_fall (etwave_delay_7x9) {
values (".243,.2533,.2754,.321,.3594,.418,.513,.671,.934",".2776,.288,.31,.356,.3944,.453,.548,.706,.97",".307,.317,.3394,.385,.424,.482,.578,.736,.999",".3496,.36,.382,.428,.4665,.525,.62,.779,1.042",".409,.419,.441,.487,.525,.584,.68,.837,1.1",".487,.497,.519,.565,.603,.662,.757,.915,1.178",".588,.598,.62,.666,.705,.763,.859,1.017,1.28");
}
fall_transition (etwave_delay_7x9) {
values (".0317,.03895,.0561,.0978,.1394,.2108,.335,.547,.903",".03174,.03894,.0561,.0979,.1394,.2108,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.0389,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.03895,.0561,.0979,.1393,.2108,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2107,.335,.547,.903",".0317,.03895,.0561,.098,.1394,.2108,.335,.547,.903");
}
}
timing () {
related_pin : "SET_B";
timing_sense : positive_unate;
timing_type : clear;
cell_fall (etwave_delay_7x9) {
values (".078,.0857,.1028,.1423,.1788,.236,.331,.489,.751",".1111,.1187,.136,.1758,.2123,.27,.3645,.522,.785",".1423,.1502,.1676,.2076,.244,.3015,.396,.554,.817",".188,.1975,.2175,.26,.2964,.3536,.448,.606,.869",".249,.261,.2855,.3326,.37,.427,.522,.68,.942",".326,.3415,.373,.4284,.467,.524,.618,.776,1.039",".422,.441,.48,.547,.586,.642,.736,.894,1.156");
}
fall_transition (etwave_delay_7x9) {
values (".021,.02723,.0437,.0875,.131,.2045,.33,.543,.9",".0211,.02735,.0438,.0874,.131,.2045,.33,.543,.9",".02333,.02913,.0447,.0878,.131,.2043,.33,.543,.9",".03006,.0363,.0514,.0912,.1325,.2046,.33,.543,.9",".0411,.0485,.0635,.0993,.137,.2065,.331,.543,.9",".0572,.0661,.0832,.113,.1447,.209,.332,.544,.9",".0776,.0882,.11,.1312,.1546,.212,.3325,.545,.9");
}
}
timing () {
related_pin : "RESET_B";
timing_sense : negative_unate;
timing_type : preset;
cell_rise (etwave_delay_7x9) {
values (".1496,.1588,.1796,.2283,.274,.346,.466,.664,.995",".183,.1922,.213,.262,.3076,.38,.5,.698,1.029",".2133,.2225,.2435,.2925,.338,.4104,.53,.729,1.06",".2605,.27,.291,.34,.385,.458,.578,.776,1.106",".326,.335,.357,.406,.451,.524,.644,.842,1.172",".411,.421,.444,.494,.539,.612,.732,.93,1.26",".517,.529,.554,.605,.651,.724,.844,1.042,1.372");
}
rise_transition (etwave_delay_7x9) {
values (".0269,.03486,.0558,.1142,.1747,.276,.446,.731,1.21",".0269,.0349,.0558,.1143,.1747,.276,.446,.731,1.21",".02693,.0349,.0558,.1143,.1748,.276,.446,.731,1.21",".0275,.0354,.0561,.1144,.1748,.276,.446,.731,1.21",".0291,.0369,.0573,.1148,.175,.2757,.446,.731,1.21",".0327,.0404,.0601,.1161,.1757,.276,.446,.731,1.21",".03965,.0477,.0664,.1192,.1774,.2765,.446,.731,1.21");
}
}
}
pin (CLK) {
direction : input;
clock : true;
capacitance : 0.00255;
rise_capacitance : 0.00253;
fall_capacitance : 0.002567;
rise_capacitance_range (0.00253, 0.00368);
fall_capacitance_range (0.002567, 0.003684);
timing () {
related_pin : "CLK";
timing_type : min_pulse_width;
rise_constraint (etwave_mpw_30) {
values (".1068,.1081,.11,.113,.1167,.1216,.131,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
fall_constraint (etwave_mpw_30) {
values (".2,.1994,.1987,.198,.1974,.197,.1967,.196,.1958,.1953,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (D) {
direction : input;
nextstate_type : data;
capacitance : 0.001646;
rise_capacitance : 0.001638;
fall_capacitance : 0.001654;
rise_capacitance_range (0.001638, 0.00234);
fall_capacitance_range (0.001654, 0.002343);
}
pin (RESET_B) {
direction : input;
capacitance : 0.001448;
rise_capacitance : 0.00144;
fall_capacitance : 0.001457;
rise_capacitance_range (0.00144, 0.002007);
fall_capacitance_range (0.001457, 0.00201);
timing () {
related_pin : "RESET_B";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".1473,.1482,.1497,.1518,.1543,.1574,.161,.165,.1687,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
pin (SCD) {
direction : input;
nextstate_type : scan_in;
capacitance : 0.001577;
rise_capacitance : 0.001565;
fall_capacitance : 0.00159;
rise_capacitance_range (0.001565, 0.001635);
fall_capacitance_range (0.00159, 0.001598);
timing () {
related_pin : "CLK";
timing_type : setup_rising;
rise_constraint (etwave_constraint_9x9) {
values (".1763,.144,.1248,.1025,.085,.0622,.0405,.0176,-.0069",".2054,.173,.154,.1317,.1141,.0912,.0693,.0465,.0219",".2336,.2013,.1823,.1598,.142,.119,.097,.0741,.0496",".288,.256,.2365,.2137,.1954,.1718,.1496,.1266,.1018",".345,.3127,.293,.27,.251,.227,.2044,.1812,.1564",".428,.396,.375,.351,.332,.307,.284,.2606,.2357",".511,.479,.458,.433,.413,.388,.3646,.341,.3155",".6,.568,.547,.521,.501,.475,.452,.428,.402",".697,.665,.644,.617,.597,.572,.549,.524,.499");
}
fall_constraint (etwave_constraint_9x9) {
values (".2226,.1852,.1552,.1126,.0743,.0227,-.025,-.0725,-.1207",".2503,.213,.183,.14,.102,.0506,.0031,-.044,-.0922",".275,.238,.2077,.1645,.1267,.0753,.0278,-.0192,-.0674",".3224,.285,.255,.2117,.174,.1225,.075,.0274,-.0205",".3724,.335,.305,.2617,.224,.1725,.125,.0773,.0289",".443,.406,.376,.333,.295,.244,.1962,.1487,.1",".513,.476,.446,.4025,.3644,.314,.2665,.219,.1697",".586,.548,.518,.475,.438,.387,.34,.293,.2437",".664,.626,.596,.553,.516,.466,.419,.372,.3235");
}
}
timing () {
related_pin : "CLK";
timing_type : hold_rising;
rise_constraint (etwave_constraint_9x9) {
values ("-.1267,-.1062,-.0943,-.078,-.0633,-.0431,-.0229,-.0012,.0227","-.1562,-.1358,-.1237,-.107,-.0923,-.0719,-.0519,-.03,-.0061","-.1845,-.164,-.152,-.1348,-.1198,-.0994,-.0793,-.0574,-.0335","-.238,-.217,-.2048,-.1874,-.172,-.1512,-.131,-.1091,-.0851","-.291,-.2706,-.258,-.241,-.2256,-.2046,-.1843,-.1627,-.1388","-.3675,-.347,-.335,-.318,-.303,-.282,-.262,-.24,-.2164","-.443,-.4226,-.411,-.395,-.3806,-.36,-.34,-.318,-.2945","-.522,-.503,-.491,-.477,-.4635,-.444,-.424,-.403,-.3794","-.609,-.59,-.579,-.566,-.554,-.537,-.518,-.497,-.474");
}
fall_constraint (etwave_constraint_9x9) {
values ("-.14,-.1084,-.0842,-.0483,-.0158,.0273,.068,.1102,.155","-.168,-.1368,-.112,-.0762,-.044,-.001,.0395,.0816,.1262","-.193,-.1618,-.137,-.101,-.0689,-.0259,.0147,.0566,.1014","-.24,-.2087,-.184,-.1482,-.116,-.0728,-.0322,.0098,.0544","-.2875,-.2566,-.2323,-.1967,-.1647,-.1215,-.0806,-.0385,.0064","-.354,-.323,-.2994,-.2643,-.233,-.1902,-.1493,-.107,-.062","-.418,-.3874,-.364,-.3296,-.299,-.257,-.2165,-.1745,-.1296","-.483,-.454,-.431,-.397,-.367,-.326,-.287,-.245,-.2006","-.553,-.524,-.502,-.469,-.4395,-.4,-.3614,-.321,-.277");
}
}
}
pin (SCE) {
direction : input;
nextstate_type : scan_enable;
capacitance : 0.00308;
rise_capacitance : 0.00313;
fall_capacitance : 0.003035;
rise_capacitance_range (0.00313, 0.00361);
fall_capacitance_range (0.003035, 0.003664);
timing () {
related_pin : "CLK";
timing_type : hold_rising;
fall_constraint (etwave_constraint_9x9) {
values ("-.1105,-.0782,-.053,-.0144,.0197,.0652,.1084,.153,.2","-.136,-.104,-.0782,-.0401,-.0059,.0394,.0824,.127,.1743","-.16,-.128,-.1026,-.0646,-.0302,.0154,.0585,.1029,.1503","-.204,-.1727,-.1474,-.1099,-.0756,-.0294,.0141,.0589,.1067","-.2466,-.2155,-.1907,-.1537,-.12,-.0735,-.0296,.0156,.0638","-.295,-.274,-.25,-.214,-.1812,-.1356,-.0916,-.0461,.0026","-.329,-.308,-.295,-.272,-.2397,-.1956,-.1523,-.107,-.0582","-.363,-.342,-.3294,-.312,-.296,-.2573,-.2153,-.1707,-.1224","-.399,-.378,-.365,-.3475,-.332,-.311,-.281,-.238,-.1906");
}
}
}
pin (SET_B) {
direction : input;
capacitance : 0.00624;
rise_capacitance : 0.00621;
fall_capacitance : 0.00626;
rise_capacitance_range (0.00621, 0.00768);
fall_capacitance_range (0.00626, 0.00772);
timing () {
related_pin : "RESET_B";
timing_type : non_seq_setup_rising;
rise_constraint (etwave_constraint_9x9) {
values (".1044,.0902,.097,.1342,.1814,.267,.374,.514,.698",".1308,.1159,.1138,.1398,.175,.24,.322,.43,.573",".155,.1386,.1338,.1435,.1673,.2137,.274,.353,.459",".2,.1804,.1718,.1635,.1714,.197,.233,.2825,.3505",".244,.222,.2103,.1982,.1904,.1982,.2195,.252,.298",".3076,.282,.267,.2507,.239,.227,.225,.2417,.2687",".37,.3426,.3255,.3055,.2907,.275,.2633,.254,.2695",".437,.409,.39,.367,.35,.3305,.316,.304,.2946",".511,.482,.462,.437,.418,.396,.379,.365,.353");
}
}
timing () {
related_pin : "RESET_B";
timing_type : non_seq_hold_rising;
rise_constraint (etwave_constraint_9x9) {
values ("-.0722,-.0644,-.0628,-.06,-.0571,-.0532,-.0493,-.0453,-.0415","-.099,-.0888,-.086,-.0828,-.0801,-.0769,-.0736,-.0701,-.0667","-.1238,-.1106,-.1055,-.1002,-.0968,-.093,-.0899,-.0867,-.0837","-.1654,-.148,-.1397,-.1308,-.125,-.1193,-.115,-.1117,-.1088","-.2044,-.184,-.173,-.1605,-.152,-.1433,-.1376,-.1331,-.1301","-.2584,-.2346,-.221,-.205,-.193,-.1802,-.1707,-.163,-.1575","-.3106,-.285,-.2693,-.251,-.2367,-.221,-.2087,-.198,-.189","-.366,-.3395,-.3223,-.302,-.286,-.268,-.254,-.2416,-.2303","-.427,-.4,-.382,-.3595,-.3425,-.323,-.3077,-.294,-.282");
}
}
timing () {
related_pin : "SET_B";
timing_type : min_pulse_width;
fall_constraint (etwave_mpw_30) {
values (".0931,.0987,.1048,.1117,.1186,.1272,.1368,.1478,.161,.181,.1978,.2144,.231,.248,.2644,.281,.29,.3144,.331,.348,.3644,.381,.398,.4144,.549,.86,1.417,2.105,3,4.18");
}
}
}
}
}
