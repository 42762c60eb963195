* ------------------------------------------------------------------------------
* unit_draws.sp  m form against separate units under mismatch
* ------------------------------------------------------------------------------

* The kit draws length and width once per instance, whatever m is, so each
* group is written both with m and as separate instances at the same bias.

vsupply  vdd      0  {vdd}

* gate and drain biases, 100 kOhm currents at tt
vg_arr   g_arr    0  {vdd - 0.282}  $ 48.6 nA a coarse unit, 145.8 nA a source unit
vg_nfeed g_nfeed  0  0.146          $ feed line, 4 IREF in 48 stacks
vg_pline g_pline  0  {vdd - 0.299}  $ iref line, IREF in 31 squares
vd_arr   d_arr    0  0.70           $ VS
vd_ncoar d_ncoar  0  0.142          $ coar_s
vd_psink d_psink  0  {vdd - 0.085}  $ sink_s

* ammeters
va_coarse_bit7_m       cb7m     d_arr   0
va_coarse_bit7_units   cb7u     d_arr   0
va_coarse_ref_m        crm      d_arr   0
va_coarse_ref_units    cru      d_arr   0
va_source_bit7_m       sb7m     d_arr   0
va_source_bit7_units   sb7u     d_arr   0
va_source_ref_m        srm      d_arr   0
va_source_ref_units    sru      d_arr   0
va_split_coar_m        d_ncoar  ncm     0
va_split_coar_units    d_ncoar  ncu     0
va_split_sink_m        psm      d_psink 0
va_split_sink_units    psu      d_psink 0

* ------------------------------------------------------------------------------
* coarse array, 10/3 um units as in spice/coarse_array.spice
* ------------------------------------------------------------------------------

* bit 7 as written
xcb7m        cb7m     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1 m=128

* reference as written
xcrm         crm      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1 m=64

* bit 7, 128 units
xcb7u001     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u002     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u003     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u004     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u005     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u006     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u007     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u008     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u009     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u010     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u011     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u012     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u013     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u014     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u015     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u016     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u017     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u018     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u019     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u020     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u021     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u022     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u023     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u024     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u025     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u026     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u027     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u028     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u029     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u030     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u031     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u032     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u033     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u034     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u035     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u036     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u037     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u038     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u039     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u040     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u041     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u042     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u043     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u044     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u045     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u046     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u047     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u048     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u049     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u050     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u051     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u052     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u053     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u054     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u055     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u056     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u057     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u058     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u059     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u060     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u061     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u062     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u063     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u064     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u065     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u066     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u067     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u068     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u069     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u070     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u071     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u072     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u073     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u074     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u075     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u076     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u077     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u078     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u079     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u080     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u081     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u082     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u083     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u084     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u085     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u086     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u087     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u088     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u089     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u090     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u091     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u092     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u093     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u094     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u095     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u096     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u097     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u098     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u099     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u100     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u101     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u102     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u103     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u104     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u105     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u106     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u107     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u108     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u109     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u110     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u111     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u112     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u113     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u114     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u115     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u116     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u117     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u118     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u119     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u120     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u121     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u122     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u123     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u124     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u125     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u126     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u127     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcb7u128     cb7u     g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1

* reference, 64 units
xcru01       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru02       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru03       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru04       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru05       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru06       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru07       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru08       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru09       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru10       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru11       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru12       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru13       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru14       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru15       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru16       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru17       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru18       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru19       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru20       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru21       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru22       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru23       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru24       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru25       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru26       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru27       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru28       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru29       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru30       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru31       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru32       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru33       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru34       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru35       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru36       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru37       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru38       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru39       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru40       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru41       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru42       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru43       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru44       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru45       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru46       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru47       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru48       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru49       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru50       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru51       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru52       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru53       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru54       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru55       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru56       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru57       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru58       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru59       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru60       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru61       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru62       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru63       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1
xcru64       cru      g_arr    vdd      vdd  sg13_lv_pmos w=10u l=3u ng=1

* ------------------------------------------------------------------------------
* source array, 18/1.65 um ng=2 units as in spice/source_array.spice
* ------------------------------------------------------------------------------

* bit 7 as written
xsb7m        sb7m     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2 m=128

* reference as written
xsrm         srm      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2 m=48

* bit 7, 128 units
xsb7u001     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u002     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u003     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u004     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u005     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u006     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u007     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u008     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u009     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u010     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u011     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u012     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u013     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u014     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u015     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u016     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u017     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u018     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u019     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u020     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u021     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u022     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u023     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u024     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u025     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u026     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u027     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u028     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u029     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u030     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u031     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u032     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u033     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u034     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u035     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u036     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u037     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u038     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u039     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u040     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u041     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u042     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u043     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u044     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u045     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u046     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u047     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u048     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u049     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u050     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u051     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u052     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u053     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u054     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u055     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u056     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u057     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u058     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u059     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u060     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u061     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u062     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u063     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u064     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u065     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u066     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u067     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u068     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u069     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u070     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u071     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u072     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u073     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u074     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u075     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u076     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u077     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u078     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u079     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u080     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u081     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u082     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u083     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u084     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u085     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u086     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u087     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u088     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u089     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u090     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u091     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u092     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u093     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u094     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u095     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u096     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u097     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u098     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u099     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u100     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u101     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u102     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u103     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u104     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u105     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u106     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u107     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u108     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u109     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u110     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u111     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u112     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u113     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u114     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u115     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u116     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u117     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u118     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u119     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u120     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u121     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u122     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u123     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u124     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u125     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u126     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u127     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsb7u128     sb7u     g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2

* reference, 48 units
xsru01       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru02       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru03       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru04       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru05       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru06       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru07       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru08       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru09       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru10       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru11       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru12       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru13       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru14       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru15       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru16       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru17       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru18       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru19       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru20       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru21       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru22       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru23       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru24       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru25       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru26       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru27       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru28       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru29       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru30       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru31       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru32       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru33       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru34       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru35       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru36       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru37       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru38       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru39       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru40       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru41       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru42       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru43       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru44       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru45       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru46       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru47       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2
xsru48       sru      g_arr    vdd      vdd  sg13_lv_pmos w=18u l=1.65u ng=2

* ------------------------------------------------------------------------------
* bias splitter outputs of an earlier splitter
* ------------------------------------------------------------------------------
* These are the outputs as spice/bias_splitter.spice wrote them when the bench
* was run: coarse stacks of two devices, 48 in parallel (now three, 72), and a
* sink output, which is gone since the sink reference is fed from the coarse
* array. They are kept as the record of that measurement.

* coarse output stack (xn_coar1, xn_coar2) as written
xncm1        ncm      g_nfeed  ncm_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1 m=48
xncm2        ncm_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1 m=48

* sink output (xp_sink) as written
xpsm         psm      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=93

* coarse output stack, 48 upper and 48 lower units
xncu1_01     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_02     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_03     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_04     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_05     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_06     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_07     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_08     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_09     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_10     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_11     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_12     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_13     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_14     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_15     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_16     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_17     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_18     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_19     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_20     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_21     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_22     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_23     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_24     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_25     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_26     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_27     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_28     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_29     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_30     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_31     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_32     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_33     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_34     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_35     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_36     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_37     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_38     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_39     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_40     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_41     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_42     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_43     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_44     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_45     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_46     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_47     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu1_48     ncu      g_nfeed  ncu_1    0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_01     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_02     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_03     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_04     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_05     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_06     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_07     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_08     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_09     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_10     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_11     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_12     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_13     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_14     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_15     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_16     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_17     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_18     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_19     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_20     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_21     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_22     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_23     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_24     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_25     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_26     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_27     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_28     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_29     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_30     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_31     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_32     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_33     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_34     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_35     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_36     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_37     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_38     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_39     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_40     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_41     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_42     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_43     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_44     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_45     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_46     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_47     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1
xncu2_48     ncu_1    g_nfeed  0        0    sg13_lv_nmos w=8.4u l=8.4u ng=1

* sink output, 93 units
xpsu01       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu02       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu03       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu04       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu05       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu06       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu07       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu08       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu09       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu10       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu11       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu12       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu13       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu14       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu15       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu16       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu17       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu18       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu19       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu20       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu21       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu22       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu23       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu24       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu25       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu26       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu27       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu28       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu29       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu30       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu31       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu32       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu33       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu34       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu35       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu36       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu37       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu38       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu39       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu40       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu41       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu42       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu43       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu44       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu45       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu46       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu47       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu48       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu49       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu50       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu51       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu52       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu53       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu54       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu55       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu56       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu57       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu58       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu59       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu60       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu61       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu62       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu63       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu64       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu65       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu66       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu67       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu68       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu69       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu70       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu71       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu72       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu73       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu74       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu75       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu76       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu77       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu78       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu79       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu80       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu81       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu82       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu83       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu84       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu85       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu86       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu87       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu88       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu89       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu90       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu91       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu92       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1
xpsu93       psu      g_pline  vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1

* ------------------------------------------------------------------------------
* currents
* ------------------------------------------------------------------------------

* Some samples fail the operating point on the stack's middle nodes without
* a shunt. 1 TOhm carries femtoamperes there.
.option rshunt=1e12

.control
op
let coarse_bit7_m     = 1e6 * i(va_coarse_bit7_m)
let coarse_bit7_units = 1e6 * i(va_coarse_bit7_units)
let coarse_ref_m      = 1e6 * i(va_coarse_ref_m)
let coarse_ref_units  = 1e6 * i(va_coarse_ref_units)
let source_bit7_m     = 1e6 * i(va_source_bit7_m)
let source_bit7_units = 1e6 * i(va_source_bit7_units)
let source_ref_m      = 1e6 * i(va_source_ref_m)
let source_ref_units  = 1e6 * i(va_source_ref_units)
let split_coar_m      = 1e6 * i(va_split_coar_m)
let split_coar_units  = 1e6 * i(va_split_coar_units)
let split_sink_m      = 1e6 * i(va_split_sink_m)
let split_sink_units  = 1e6 * i(va_split_sink_units)
echo coarse_bit7_m_ua = $&coarse_bit7_m
echo coarse_bit7_units_ua = $&coarse_bit7_units
echo coarse_ref_m_ua = $&coarse_ref_m
echo coarse_ref_units_ua = $&coarse_ref_units
echo source_bit7_m_ua = $&source_bit7_m
echo source_bit7_units_ua = $&source_bit7_units
echo source_ref_m_ua = $&source_ref_m
echo source_ref_units_ua = $&source_ref_units
echo split_coar_m_ua = $&split_coar_m
echo split_coar_units_ua = $&split_coar_units
echo split_sink_m_ua = $&split_sink_m
echo split_sink_units_ua = $&split_sink_units
.endc

.end
