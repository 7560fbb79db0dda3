* budget_decode_proxy.sp: typed out by budget_decode_proxy.py, a stand-in for the CI
* time budget only (see the generator); it is not the decoder and judges nothing
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=0.8
vdd vdd 0 {vdd}
va0 a0 0 pwl(0 0 5000p 0 5050p 0.8 10000p 0.8 10050p 0 15000p 0 15050p 0.8 20000p 0.8 20050p 0 25000p 0 25050p 0.8 30000p 0.8 30050p 0 35000p 0 35050p 0.8 40000p 0.8 40050p 0 45000p 0 45050p 0.8 50000p 0.8 50050p 0 55000p 0 55050p 0.8 60000p 0.8 60050p 0 65000p 0 65050p 0.8 70000p 0.8 70050p 0 75000p 0 75050p 0.8 80000p 0.8 80050p 0 85000p 0 85050p 0.8 90000p 0.8 90050p 0 95000p 0 95050p 0.8 100000p 0.8 100050p 0 105000p 0 105050p 0.8 110000p 0.8 110050p 0 115000p 0 115050p 0.8 120000p 0.8 120050p 0 125000p 0 125050p 0.8 130000p 0.8 130050p 0 135000p 0 135050p 0.8 140000p 0.8 140050p 0 145000p 0 145050p 0.8 150000p 0.8 150050p 0 155000p 0 155050p 0.8 160000p 0.8 160050p 0 165000p 0 165050p 0.8 170000p 0.8 170050p 0 175000p 0 175050p 0.8 180000p 0.8 180050p 0 190000p 0 190050p 0.8 200000p 0.8 200050p 0 210000p 0 210050p 0.8 220000p 0.8 220050p 0 230000p 0 230050p 0.8 240000p 0.8 240050p 0 250000p 0 250050p 0.8 260000p 0.8 260050p 0 270000p 0 270050p 0.8 280000p 0.8 280050p 0 290000p 0 290050p 0.8 300000p 0.8 300050p 0 310000p 0 310050p 0.8 320000p 0.8 320050p 0 330000p 0 330050p 0.8)
xia0p an0 a0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xia0n an0 a0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
va1 a1 0 pwl(0 0 10000p 0 10050p 0.8 20000p 0.8 20050p 0 30000p 0 30050p 0.8 40000p 0.8 40050p 0 50000p 0 50050p 0.8 60000p 0.8 60050p 0 70000p 0 70050p 0.8 80000p 0.8 80050p 0 90000p 0 90050p 0.8 100000p 0.8 100050p 0 110000p 0 110050p 0.8 120000p 0.8 120050p 0 130000p 0 130050p 0.8 140000p 0.8 140050p 0 150000p 0 150050p 0.8 160000p 0.8 160050p 0 170000p 0 170050p 0.8 200000p 0.8 200050p 0 220000p 0 220050p 0.8 240000p 0.8 240050p 0 260000p 0 260050p 0.8 280000p 0.8 280050p 0 300000p 0 300050p 0.8 320000p 0.8 320050p 0)
xia1p an1 a1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xia1n an1 a1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
va2 a2 0 pwl(0 0 20000p 0 20050p 0.8 40000p 0.8 40050p 0 60000p 0 60050p 0.8 80000p 0.8 80050p 0 100000p 0 100050p 0.8 120000p 0.8 120050p 0 140000p 0 140050p 0.8 160000p 0.8 160050p 0 200000p 0 200050p 0.8 240000p 0.8 240050p 0 280000p 0 280050p 0.8 320000p 0.8 320050p 0)
xia2p an2 a2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xia2n an2 a2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
va3 a3 0 pwl(0 0 40000p 0 40050p 0.8 80000p 0.8 80050p 0 120000p 0 120050p 0.8 160000p 0.8 160050p 0 240000p 0 240050p 0.8 320000p 0.8 320050p 0)
xia3p an3 a3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xia3n an3 a3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
vwe we 0 pwl(0 0.8 180000p 0.8 180050p 0 181000p 0 181050p 0.8 184000p 0.8 184050p 0 191000p 0 191050p 0.8 194000p 0.8 194050p 0 201000p 0 201050p 0.8 204000p 0.8 204050p 0 211000p 0 211050p 0.8 214000p 0.8 214050p 0 221000p 0 221050p 0.8 224000p 0.8 224050p 0 231000p 0 231050p 0.8 234000p 0.8 234050p 0 241000p 0 241050p 0.8 244000p 0.8 244050p 0 251000p 0 251050p 0.8 254000p 0.8 254050p 0 261000p 0 261050p 0.8 264000p 0.8 264050p 0 271000p 0 271050p 0.8 274000p 0.8 274050p 0 281000p 0 281050p 0.8 284000p 0.8 284050p 0 291000p 0 291050p 0.8 294000p 0.8 294050p 0 301000p 0 301050p 0.8 304000p 0.8 304050p 0 311000p 0 311050p 0.8 314000p 0.8 314050p 0 321000p 0 321050p 0.8 324000p 0.8 324050p 0 331000p 0 331050p 0.8 334000p 0.8 334050p 0)
vre re 0 pwl(0 0.8 180000p 0.8 180050p 0 186000p 0 186050p 0.8 189000p 0.8 189050p 0 196000p 0 196050p 0.8 199000p 0.8 199050p 0 206000p 0 206050p 0.8 209000p 0.8 209050p 0 216000p 0 216050p 0.8 219000p 0.8 219050p 0 226000p 0 226050p 0.8 229000p 0.8 229050p 0 236000p 0 236050p 0.8 239000p 0.8 239050p 0 246000p 0 246050p 0.8 249000p 0.8 249050p 0 256000p 0 256050p 0.8 259000p 0.8 259050p 0 266000p 0 266050p 0.8 269000p 0.8 269050p 0 276000p 0 276050p 0.8 279000p 0.8 279050p 0 286000p 0 286050p 0.8 289000p 0.8 289050p 0 296000p 0 296050p 0.8 299000p 0.8 299050p 0 306000p 0 306050p 0.8 309000p 0.8 309050p 0 316000p 0 316050p 0.8 319000p 0.8 319050p 0 326000p 0 326050p 0.8 329000p 0.8 329050p 0 336000p 0 336050p 0.8 339000p 0.8 339050p 0)
xp00p1 p00n an0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp00p2 p00n an1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp00n1 p00n an0 p00m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp00n2 p00m an1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp00ip p00 p00n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp00in p00 p00n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp01p1 p01n a0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp01p2 p01n an1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp01n1 p01n a0 p01m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp01n2 p01m an1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp01ip p01 p01n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp01in p01 p01n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp02p1 p02n an0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp02p2 p02n a1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp02n1 p02n an0 p02m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp02n2 p02m a1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp02ip p02 p02n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp02in p02 p02n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp03p1 p03n a0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp03p2 p03n a1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp03n1 p03n a0 p03m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp03n2 p03m a1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp03ip p03 p03n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp03in p03 p03n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp10p1 p10n an2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp10p2 p10n an3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp10n1 p10n an2 p10m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp10n2 p10m an3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp10ip p10 p10n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp10in p10 p10n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp11p1 p11n a2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp11p2 p11n an3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp11n1 p11n a2 p11m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp11n2 p11m an3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp11ip p11 p11n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp11in p11 p11n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp12p1 p12n an2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp12p2 p12n a3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp12n1 p12n an2 p12m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp12n2 p12m a3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp12ip p12 p12n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp12in p12 p12n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp13p1 p13n a2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp13p2 p13n a3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xp13n1 p13n a2 p13m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp13n2 p13m a3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xp13ip p13 p13n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xp13in p13 p13n 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr0p1 sel0n p00 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr0p2 sel0n p10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr0n1 sel0n p00 r0m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr0n2 r0m p10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr0ip sel0 sel0n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr0in sel0 sel0n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl0gp1 wwl0n sel0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl0gp2 wwl0n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl0gn1 wwl0n sel0 wwl0gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl0gn2 wwl0gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl0dp wwl0 wwl0n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl0dn wwl0 wwl0n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl0_0 wwl0 wwl0_1 30.0
cwwl0_0 wwl0_1 0 1.2e-14
rwwl0_1 wwl0_1 wwl0_2 30.0
cwwl0_1 wwl0_2 0 1.2e-14
rwwl0_2 wwl0_2 wwl0_3 30.0
cwwl0_2 wwl0_3 0 1.2e-14
rwwl0_3 wwl0_3 wwl0_4 30.0
cwwl0_3 wwl0_4 0 1.2e-14
xrwl0gp1 rwl0n sel0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl0gp2 rwl0n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl0gn1 rwl0n sel0 rwl0gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl0gn2 rwl0gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl0dp rwl0 rwl0n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl0dn rwl0 rwl0n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl0_0 rwl0 rwl0_1 30.0
crwl0_0 rwl0_1 0 1.2e-14
rrwl0_1 rwl0_1 rwl0_2 30.0
crwl0_1 rwl0_2 0 1.2e-14
rrwl0_2 rwl0_2 rwl0_3 30.0
crwl0_2 rwl0_3 0 1.2e-14
rrwl0_3 rwl0_3 rwl0_4 30.0
crwl0_3 rwl0_4 0 1.2e-14
cpair0 wwl0_4 rwl0_4 1.8e-14
cnext0 rwl0_4 wwl1_4 4e-15
xr1p1 sel1n p01 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr1p2 sel1n p10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr1n1 sel1n p01 r1m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr1n2 r1m p10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr1ip sel1 sel1n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr1in sel1 sel1n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl1gp1 wwl1n sel1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl1gp2 wwl1n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl1gn1 wwl1n sel1 wwl1gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl1gn2 wwl1gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl1dp wwl1 wwl1n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl1dn wwl1 wwl1n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl1_0 wwl1 wwl1_1 30.0
cwwl1_0 wwl1_1 0 1.2e-14
rwwl1_1 wwl1_1 wwl1_2 30.0
cwwl1_1 wwl1_2 0 1.2e-14
rwwl1_2 wwl1_2 wwl1_3 30.0
cwwl1_2 wwl1_3 0 1.2e-14
rwwl1_3 wwl1_3 wwl1_4 30.0
cwwl1_3 wwl1_4 0 1.2e-14
xrwl1gp1 rwl1n sel1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl1gp2 rwl1n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl1gn1 rwl1n sel1 rwl1gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl1gn2 rwl1gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl1dp rwl1 rwl1n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl1dn rwl1 rwl1n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl1_0 rwl1 rwl1_1 30.0
crwl1_0 rwl1_1 0 1.2e-14
rrwl1_1 rwl1_1 rwl1_2 30.0
crwl1_1 rwl1_2 0 1.2e-14
rrwl1_2 rwl1_2 rwl1_3 30.0
crwl1_2 rwl1_3 0 1.2e-14
rrwl1_3 rwl1_3 rwl1_4 30.0
crwl1_3 rwl1_4 0 1.2e-14
cpair1 wwl1_4 rwl1_4 1.8e-14
cnext1 rwl1_4 wwl2_4 4e-15
xr2p1 sel2n p02 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr2p2 sel2n p10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr2n1 sel2n p02 r2m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr2n2 r2m p10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr2ip sel2 sel2n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr2in sel2 sel2n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl2gp1 wwl2n sel2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl2gp2 wwl2n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl2gn1 wwl2n sel2 wwl2gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl2gn2 wwl2gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl2dp wwl2 wwl2n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl2dn wwl2 wwl2n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl2_0 wwl2 wwl2_1 30.0
cwwl2_0 wwl2_1 0 1.2e-14
rwwl2_1 wwl2_1 wwl2_2 30.0
cwwl2_1 wwl2_2 0 1.2e-14
rwwl2_2 wwl2_2 wwl2_3 30.0
cwwl2_2 wwl2_3 0 1.2e-14
rwwl2_3 wwl2_3 wwl2_4 30.0
cwwl2_3 wwl2_4 0 1.2e-14
xrwl2gp1 rwl2n sel2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl2gp2 rwl2n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl2gn1 rwl2n sel2 rwl2gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl2gn2 rwl2gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl2dp rwl2 rwl2n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl2dn rwl2 rwl2n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl2_0 rwl2 rwl2_1 30.0
crwl2_0 rwl2_1 0 1.2e-14
rrwl2_1 rwl2_1 rwl2_2 30.0
crwl2_1 rwl2_2 0 1.2e-14
rrwl2_2 rwl2_2 rwl2_3 30.0
crwl2_2 rwl2_3 0 1.2e-14
rrwl2_3 rwl2_3 rwl2_4 30.0
crwl2_3 rwl2_4 0 1.2e-14
cpair2 wwl2_4 rwl2_4 1.8e-14
cnext2 rwl2_4 wwl3_4 4e-15
xr3p1 sel3n p03 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr3p2 sel3n p10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr3n1 sel3n p03 r3m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr3n2 r3m p10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr3ip sel3 sel3n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr3in sel3 sel3n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl3gp1 wwl3n sel3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl3gp2 wwl3n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl3gn1 wwl3n sel3 wwl3gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl3gn2 wwl3gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl3dp wwl3 wwl3n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl3dn wwl3 wwl3n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl3_0 wwl3 wwl3_1 30.0
cwwl3_0 wwl3_1 0 1.2e-14
rwwl3_1 wwl3_1 wwl3_2 30.0
cwwl3_1 wwl3_2 0 1.2e-14
rwwl3_2 wwl3_2 wwl3_3 30.0
cwwl3_2 wwl3_3 0 1.2e-14
rwwl3_3 wwl3_3 wwl3_4 30.0
cwwl3_3 wwl3_4 0 1.2e-14
xrwl3gp1 rwl3n sel3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl3gp2 rwl3n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl3gn1 rwl3n sel3 rwl3gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl3gn2 rwl3gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl3dp rwl3 rwl3n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl3dn rwl3 rwl3n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl3_0 rwl3 rwl3_1 30.0
crwl3_0 rwl3_1 0 1.2e-14
rrwl3_1 rwl3_1 rwl3_2 30.0
crwl3_1 rwl3_2 0 1.2e-14
rrwl3_2 rwl3_2 rwl3_3 30.0
crwl3_2 rwl3_3 0 1.2e-14
rrwl3_3 rwl3_3 rwl3_4 30.0
crwl3_3 rwl3_4 0 1.2e-14
cpair3 wwl3_4 rwl3_4 1.8e-14
cnext3 rwl3_4 wwl4_4 4e-15
xr4p1 sel4n p00 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr4p2 sel4n p11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr4n1 sel4n p00 r4m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr4n2 r4m p11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr4ip sel4 sel4n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr4in sel4 sel4n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl4gp1 wwl4n sel4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl4gp2 wwl4n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl4gn1 wwl4n sel4 wwl4gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl4gn2 wwl4gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl4dp wwl4 wwl4n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl4dn wwl4 wwl4n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl4_0 wwl4 wwl4_1 30.0
cwwl4_0 wwl4_1 0 1.2e-14
rwwl4_1 wwl4_1 wwl4_2 30.0
cwwl4_1 wwl4_2 0 1.2e-14
rwwl4_2 wwl4_2 wwl4_3 30.0
cwwl4_2 wwl4_3 0 1.2e-14
rwwl4_3 wwl4_3 wwl4_4 30.0
cwwl4_3 wwl4_4 0 1.2e-14
xrwl4gp1 rwl4n sel4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl4gp2 rwl4n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl4gn1 rwl4n sel4 rwl4gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl4gn2 rwl4gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl4dp rwl4 rwl4n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl4dn rwl4 rwl4n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl4_0 rwl4 rwl4_1 30.0
crwl4_0 rwl4_1 0 1.2e-14
rrwl4_1 rwl4_1 rwl4_2 30.0
crwl4_1 rwl4_2 0 1.2e-14
rrwl4_2 rwl4_2 rwl4_3 30.0
crwl4_2 rwl4_3 0 1.2e-14
rrwl4_3 rwl4_3 rwl4_4 30.0
crwl4_3 rwl4_4 0 1.2e-14
cpair4 wwl4_4 rwl4_4 1.8e-14
cnext4 rwl4_4 wwl5_4 4e-15
xr5p1 sel5n p01 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr5p2 sel5n p11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr5n1 sel5n p01 r5m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr5n2 r5m p11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr5ip sel5 sel5n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr5in sel5 sel5n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl5gp1 wwl5n sel5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl5gp2 wwl5n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl5gn1 wwl5n sel5 wwl5gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl5gn2 wwl5gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl5dp wwl5 wwl5n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl5dn wwl5 wwl5n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl5_0 wwl5 wwl5_1 30.0
cwwl5_0 wwl5_1 0 1.2e-14
rwwl5_1 wwl5_1 wwl5_2 30.0
cwwl5_1 wwl5_2 0 1.2e-14
rwwl5_2 wwl5_2 wwl5_3 30.0
cwwl5_2 wwl5_3 0 1.2e-14
rwwl5_3 wwl5_3 wwl5_4 30.0
cwwl5_3 wwl5_4 0 1.2e-14
xrwl5gp1 rwl5n sel5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl5gp2 rwl5n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl5gn1 rwl5n sel5 rwl5gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl5gn2 rwl5gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl5dp rwl5 rwl5n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl5dn rwl5 rwl5n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl5_0 rwl5 rwl5_1 30.0
crwl5_0 rwl5_1 0 1.2e-14
rrwl5_1 rwl5_1 rwl5_2 30.0
crwl5_1 rwl5_2 0 1.2e-14
rrwl5_2 rwl5_2 rwl5_3 30.0
crwl5_2 rwl5_3 0 1.2e-14
rrwl5_3 rwl5_3 rwl5_4 30.0
crwl5_3 rwl5_4 0 1.2e-14
cpair5 wwl5_4 rwl5_4 1.8e-14
cnext5 rwl5_4 wwl6_4 4e-15
xr6p1 sel6n p02 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr6p2 sel6n p11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr6n1 sel6n p02 r6m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr6n2 r6m p11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr6ip sel6 sel6n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr6in sel6 sel6n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl6gp1 wwl6n sel6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl6gp2 wwl6n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl6gn1 wwl6n sel6 wwl6gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl6gn2 wwl6gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl6dp wwl6 wwl6n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl6dn wwl6 wwl6n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl6_0 wwl6 wwl6_1 30.0
cwwl6_0 wwl6_1 0 1.2e-14
rwwl6_1 wwl6_1 wwl6_2 30.0
cwwl6_1 wwl6_2 0 1.2e-14
rwwl6_2 wwl6_2 wwl6_3 30.0
cwwl6_2 wwl6_3 0 1.2e-14
rwwl6_3 wwl6_3 wwl6_4 30.0
cwwl6_3 wwl6_4 0 1.2e-14
xrwl6gp1 rwl6n sel6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl6gp2 rwl6n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl6gn1 rwl6n sel6 rwl6gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl6gn2 rwl6gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl6dp rwl6 rwl6n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl6dn rwl6 rwl6n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl6_0 rwl6 rwl6_1 30.0
crwl6_0 rwl6_1 0 1.2e-14
rrwl6_1 rwl6_1 rwl6_2 30.0
crwl6_1 rwl6_2 0 1.2e-14
rrwl6_2 rwl6_2 rwl6_3 30.0
crwl6_2 rwl6_3 0 1.2e-14
rrwl6_3 rwl6_3 rwl6_4 30.0
crwl6_3 rwl6_4 0 1.2e-14
cpair6 wwl6_4 rwl6_4 1.8e-14
cnext6 rwl6_4 wwl7_4 4e-15
xr7p1 sel7n p03 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr7p2 sel7n p11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr7n1 sel7n p03 r7m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr7n2 r7m p11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr7ip sel7 sel7n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr7in sel7 sel7n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl7gp1 wwl7n sel7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl7gp2 wwl7n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl7gn1 wwl7n sel7 wwl7gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl7gn2 wwl7gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl7dp wwl7 wwl7n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl7dn wwl7 wwl7n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl7_0 wwl7 wwl7_1 30.0
cwwl7_0 wwl7_1 0 1.2e-14
rwwl7_1 wwl7_1 wwl7_2 30.0
cwwl7_1 wwl7_2 0 1.2e-14
rwwl7_2 wwl7_2 wwl7_3 30.0
cwwl7_2 wwl7_3 0 1.2e-14
rwwl7_3 wwl7_3 wwl7_4 30.0
cwwl7_3 wwl7_4 0 1.2e-14
xrwl7gp1 rwl7n sel7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl7gp2 rwl7n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl7gn1 rwl7n sel7 rwl7gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl7gn2 rwl7gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl7dp rwl7 rwl7n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl7dn rwl7 rwl7n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl7_0 rwl7 rwl7_1 30.0
crwl7_0 rwl7_1 0 1.2e-14
rrwl7_1 rwl7_1 rwl7_2 30.0
crwl7_1 rwl7_2 0 1.2e-14
rrwl7_2 rwl7_2 rwl7_3 30.0
crwl7_2 rwl7_3 0 1.2e-14
rrwl7_3 rwl7_3 rwl7_4 30.0
crwl7_3 rwl7_4 0 1.2e-14
cpair7 wwl7_4 rwl7_4 1.8e-14
cnext7 rwl7_4 wwl8_4 4e-15
xr8p1 sel8n p00 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr8p2 sel8n p12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr8n1 sel8n p00 r8m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr8n2 r8m p12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr8ip sel8 sel8n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr8in sel8 sel8n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl8gp1 wwl8n sel8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl8gp2 wwl8n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl8gn1 wwl8n sel8 wwl8gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl8gn2 wwl8gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl8dp wwl8 wwl8n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl8dn wwl8 wwl8n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl8_0 wwl8 wwl8_1 30.0
cwwl8_0 wwl8_1 0 1.2e-14
rwwl8_1 wwl8_1 wwl8_2 30.0
cwwl8_1 wwl8_2 0 1.2e-14
rwwl8_2 wwl8_2 wwl8_3 30.0
cwwl8_2 wwl8_3 0 1.2e-14
rwwl8_3 wwl8_3 wwl8_4 30.0
cwwl8_3 wwl8_4 0 1.2e-14
xrwl8gp1 rwl8n sel8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl8gp2 rwl8n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl8gn1 rwl8n sel8 rwl8gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl8gn2 rwl8gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl8dp rwl8 rwl8n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl8dn rwl8 rwl8n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl8_0 rwl8 rwl8_1 30.0
crwl8_0 rwl8_1 0 1.2e-14
rrwl8_1 rwl8_1 rwl8_2 30.0
crwl8_1 rwl8_2 0 1.2e-14
rrwl8_2 rwl8_2 rwl8_3 30.0
crwl8_2 rwl8_3 0 1.2e-14
rrwl8_3 rwl8_3 rwl8_4 30.0
crwl8_3 rwl8_4 0 1.2e-14
cpair8 wwl8_4 rwl8_4 1.8e-14
cnext8 rwl8_4 wwl9_4 4e-15
xr9p1 sel9n p01 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr9p2 sel9n p12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr9n1 sel9n p01 r9m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr9n2 r9m p12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr9ip sel9 sel9n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr9in sel9 sel9n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl9gp1 wwl9n sel9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl9gp2 wwl9n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl9gn1 wwl9n sel9 wwl9gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl9gn2 wwl9gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl9dp wwl9 wwl9n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl9dn wwl9 wwl9n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl9_0 wwl9 wwl9_1 30.0
cwwl9_0 wwl9_1 0 1.2e-14
rwwl9_1 wwl9_1 wwl9_2 30.0
cwwl9_1 wwl9_2 0 1.2e-14
rwwl9_2 wwl9_2 wwl9_3 30.0
cwwl9_2 wwl9_3 0 1.2e-14
rwwl9_3 wwl9_3 wwl9_4 30.0
cwwl9_3 wwl9_4 0 1.2e-14
xrwl9gp1 rwl9n sel9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl9gp2 rwl9n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl9gn1 rwl9n sel9 rwl9gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl9gn2 rwl9gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl9dp rwl9 rwl9n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl9dn rwl9 rwl9n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl9_0 rwl9 rwl9_1 30.0
crwl9_0 rwl9_1 0 1.2e-14
rrwl9_1 rwl9_1 rwl9_2 30.0
crwl9_1 rwl9_2 0 1.2e-14
rrwl9_2 rwl9_2 rwl9_3 30.0
crwl9_2 rwl9_3 0 1.2e-14
rrwl9_3 rwl9_3 rwl9_4 30.0
crwl9_3 rwl9_4 0 1.2e-14
cpair9 wwl9_4 rwl9_4 1.8e-14
cnext9 rwl9_4 wwl10_4 4e-15
xr10p1 sel10n p02 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr10p2 sel10n p12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr10n1 sel10n p02 r10m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr10n2 r10m p12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr10ip sel10 sel10n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr10in sel10 sel10n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl10gp1 wwl10n sel10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl10gp2 wwl10n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl10gn1 wwl10n sel10 wwl10gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl10gn2 wwl10gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl10dp wwl10 wwl10n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl10dn wwl10 wwl10n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl10_0 wwl10 wwl10_1 30.0
cwwl10_0 wwl10_1 0 1.2e-14
rwwl10_1 wwl10_1 wwl10_2 30.0
cwwl10_1 wwl10_2 0 1.2e-14
rwwl10_2 wwl10_2 wwl10_3 30.0
cwwl10_2 wwl10_3 0 1.2e-14
rwwl10_3 wwl10_3 wwl10_4 30.0
cwwl10_3 wwl10_4 0 1.2e-14
xrwl10gp1 rwl10n sel10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl10gp2 rwl10n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl10gn1 rwl10n sel10 rwl10gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl10gn2 rwl10gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl10dp rwl10 rwl10n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl10dn rwl10 rwl10n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl10_0 rwl10 rwl10_1 30.0
crwl10_0 rwl10_1 0 1.2e-14
rrwl10_1 rwl10_1 rwl10_2 30.0
crwl10_1 rwl10_2 0 1.2e-14
rrwl10_2 rwl10_2 rwl10_3 30.0
crwl10_2 rwl10_3 0 1.2e-14
rrwl10_3 rwl10_3 rwl10_4 30.0
crwl10_3 rwl10_4 0 1.2e-14
cpair10 wwl10_4 rwl10_4 1.8e-14
cnext10 rwl10_4 wwl11_4 4e-15
xr11p1 sel11n p03 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr11p2 sel11n p12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr11n1 sel11n p03 r11m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr11n2 r11m p12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr11ip sel11 sel11n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr11in sel11 sel11n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl11gp1 wwl11n sel11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl11gp2 wwl11n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl11gn1 wwl11n sel11 wwl11gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl11gn2 wwl11gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl11dp wwl11 wwl11n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl11dn wwl11 wwl11n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl11_0 wwl11 wwl11_1 30.0
cwwl11_0 wwl11_1 0 1.2e-14
rwwl11_1 wwl11_1 wwl11_2 30.0
cwwl11_1 wwl11_2 0 1.2e-14
rwwl11_2 wwl11_2 wwl11_3 30.0
cwwl11_2 wwl11_3 0 1.2e-14
rwwl11_3 wwl11_3 wwl11_4 30.0
cwwl11_3 wwl11_4 0 1.2e-14
xrwl11gp1 rwl11n sel11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl11gp2 rwl11n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl11gn1 rwl11n sel11 rwl11gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl11gn2 rwl11gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl11dp rwl11 rwl11n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl11dn rwl11 rwl11n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl11_0 rwl11 rwl11_1 30.0
crwl11_0 rwl11_1 0 1.2e-14
rrwl11_1 rwl11_1 rwl11_2 30.0
crwl11_1 rwl11_2 0 1.2e-14
rrwl11_2 rwl11_2 rwl11_3 30.0
crwl11_2 rwl11_3 0 1.2e-14
rrwl11_3 rwl11_3 rwl11_4 30.0
crwl11_3 rwl11_4 0 1.2e-14
cpair11 wwl11_4 rwl11_4 1.8e-14
cnext11 rwl11_4 wwl12_4 4e-15
xr12p1 sel12n p00 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr12p2 sel12n p13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr12n1 sel12n p00 r12m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr12n2 r12m p13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr12ip sel12 sel12n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr12in sel12 sel12n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl12gp1 wwl12n sel12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl12gp2 wwl12n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl12gn1 wwl12n sel12 wwl12gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl12gn2 wwl12gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl12dp wwl12 wwl12n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl12dn wwl12 wwl12n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl12_0 wwl12 wwl12_1 30.0
cwwl12_0 wwl12_1 0 1.2e-14
rwwl12_1 wwl12_1 wwl12_2 30.0
cwwl12_1 wwl12_2 0 1.2e-14
rwwl12_2 wwl12_2 wwl12_3 30.0
cwwl12_2 wwl12_3 0 1.2e-14
rwwl12_3 wwl12_3 wwl12_4 30.0
cwwl12_3 wwl12_4 0 1.2e-14
xrwl12gp1 rwl12n sel12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl12gp2 rwl12n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl12gn1 rwl12n sel12 rwl12gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl12gn2 rwl12gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl12dp rwl12 rwl12n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl12dn rwl12 rwl12n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl12_0 rwl12 rwl12_1 30.0
crwl12_0 rwl12_1 0 1.2e-14
rrwl12_1 rwl12_1 rwl12_2 30.0
crwl12_1 rwl12_2 0 1.2e-14
rrwl12_2 rwl12_2 rwl12_3 30.0
crwl12_2 rwl12_3 0 1.2e-14
rrwl12_3 rwl12_3 rwl12_4 30.0
crwl12_3 rwl12_4 0 1.2e-14
cpair12 wwl12_4 rwl12_4 1.8e-14
cnext12 rwl12_4 wwl13_4 4e-15
xr13p1 sel13n p01 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr13p2 sel13n p13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr13n1 sel13n p01 r13m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr13n2 r13m p13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr13ip sel13 sel13n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr13in sel13 sel13n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl13gp1 wwl13n sel13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl13gp2 wwl13n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl13gn1 wwl13n sel13 wwl13gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl13gn2 wwl13gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl13dp wwl13 wwl13n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl13dn wwl13 wwl13n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl13_0 wwl13 wwl13_1 30.0
cwwl13_0 wwl13_1 0 1.2e-14
rwwl13_1 wwl13_1 wwl13_2 30.0
cwwl13_1 wwl13_2 0 1.2e-14
rwwl13_2 wwl13_2 wwl13_3 30.0
cwwl13_2 wwl13_3 0 1.2e-14
rwwl13_3 wwl13_3 wwl13_4 30.0
cwwl13_3 wwl13_4 0 1.2e-14
xrwl13gp1 rwl13n sel13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl13gp2 rwl13n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl13gn1 rwl13n sel13 rwl13gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl13gn2 rwl13gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl13dp rwl13 rwl13n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl13dn rwl13 rwl13n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl13_0 rwl13 rwl13_1 30.0
crwl13_0 rwl13_1 0 1.2e-14
rrwl13_1 rwl13_1 rwl13_2 30.0
crwl13_1 rwl13_2 0 1.2e-14
rrwl13_2 rwl13_2 rwl13_3 30.0
crwl13_2 rwl13_3 0 1.2e-14
rrwl13_3 rwl13_3 rwl13_4 30.0
crwl13_3 rwl13_4 0 1.2e-14
cpair13 wwl13_4 rwl13_4 1.8e-14
cnext13 rwl13_4 wwl14_4 4e-15
xr14p1 sel14n p02 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr14p2 sel14n p13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr14n1 sel14n p02 r14m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr14n2 r14m p13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr14ip sel14 sel14n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr14in sel14 sel14n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl14gp1 wwl14n sel14 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl14gp2 wwl14n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl14gn1 wwl14n sel14 wwl14gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl14gn2 wwl14gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl14dp wwl14 wwl14n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl14dn wwl14 wwl14n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl14_0 wwl14 wwl14_1 30.0
cwwl14_0 wwl14_1 0 1.2e-14
rwwl14_1 wwl14_1 wwl14_2 30.0
cwwl14_1 wwl14_2 0 1.2e-14
rwwl14_2 wwl14_2 wwl14_3 30.0
cwwl14_2 wwl14_3 0 1.2e-14
rwwl14_3 wwl14_3 wwl14_4 30.0
cwwl14_3 wwl14_4 0 1.2e-14
xrwl14gp1 rwl14n sel14 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl14gp2 rwl14n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl14gn1 rwl14n sel14 rwl14gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl14gn2 rwl14gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl14dp rwl14 rwl14n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl14dn rwl14 rwl14n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl14_0 rwl14 rwl14_1 30.0
crwl14_0 rwl14_1 0 1.2e-14
rrwl14_1 rwl14_1 rwl14_2 30.0
crwl14_1 rwl14_2 0 1.2e-14
rrwl14_2 rwl14_2 rwl14_3 30.0
crwl14_2 rwl14_3 0 1.2e-14
rrwl14_3 rwl14_3 rwl14_4 30.0
crwl14_3 rwl14_4 0 1.2e-14
cpair14 wwl14_4 rwl14_4 1.8e-14
cnext14 rwl14_4 wwl15_4 4e-15
xr15p1 sel15n p03 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr15p2 sel15n p13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr15n1 sel15n p03 r15m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr15n2 r15m p13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xr15ip sel15 sel15n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xr15in sel15 sel15n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwwl15gp1 wwl15n sel15 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl15gp2 wwl15n we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xwwl15gn1 wwl15n sel15 wwl15gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl15gn2 wwl15gm we 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwwl15dp wwl15 wwl15n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xwwl15dn wwl15 wwl15n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rwwl15_0 wwl15 wwl15_1 30.0
cwwl15_0 wwl15_1 0 1.2e-14
rwwl15_1 wwl15_1 wwl15_2 30.0
cwwl15_1 wwl15_2 0 1.2e-14
rwwl15_2 wwl15_2 wwl15_3 30.0
cwwl15_2 wwl15_3 0 1.2e-14
rwwl15_3 wwl15_3 wwl15_4 30.0
cwwl15_3 wwl15_4 0 1.2e-14
xrwl15gp1 rwl15n sel15 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl15gp2 rwl15n re vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xrwl15gn1 rwl15n sel15 rwl15gm 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl15gn2 rwl15gm re 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xrwl15dp rwl15 rwl15n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xrwl15dn rwl15 rwl15n 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
rrwl15_0 rwl15 rwl15_1 30.0
crwl15_0 rwl15_1 0 1.2e-14
rrwl15_1 rwl15_1 rwl15_2 30.0
crwl15_1 rwl15_2 0 1.2e-14
rrwl15_2 rwl15_2 rwl15_3 30.0
crwl15_2 rwl15_3 0 1.2e-14
rrwl15_3 rwl15_3 rwl15_4 30.0
crwl15_3 rwl15_4 0 1.2e-14
cpair15 wwl15_4 rwl15_4 1.8e-14
.tran 10p 340000p 0 0.2n
.control
run
quit
.endc
.end
