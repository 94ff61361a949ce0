TRESQ Ki core amplifier loop gain in each held clock phase
* ---------------------------------------------------------------------------
* ki_loop.sp : loop gain of amplifier 2 in the Ki core with its real loads
* ---------------------------------------------------------------------------
* Typed by tools/gen_ki_loop.py; run the script again rather than edit.
*
* The Ki core is driven from bench phases with 1 ns edges, and the Nagaraj
* integrator, the input branch and the next section's input branch load it
* as in the filter. For each configuration the phases run through reset and
* normal cycles and then hold one phase. Nets with no DC path are kept at the
* level the clocked run left, each amplifier input is servoed so its output
* sits at vcm, and .ac breaks amplifier 2's loop at its output port with a
* series voltage and a shunt current (Middlebrook's double injection).
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/build/netlist/levels.spice
.include $ROOT/build/netlist/inbranch.spice
.include $ROOT/build/netlist/ce_trim.spice
.include $ROOT/build/netlist/sw.spice
.include $ROOT/build/netlist/swb.spice
.include $ROOT/build/netlist/amp.spice

.param held  = 1
.param reset = 0

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Rin     vcm_src vin     500
xdc1   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc2   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc3   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc4   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc5   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc6   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc7   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc8   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc9   vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc10  vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- levels and the quiet amplifier input level -----------------------------
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels
xrma    vcmi vcma 0 sky130_fd_pr__res_high_po w=1 l=20
xcma1   vcma 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma2   vcma 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- phases ----------------------------------------------------------------------
* The clocked run follows each waveform; the .op and .ac take the dc level,
* which is the held phase.
Vp1      p1      0       dc {held*vdd} pwl(
+ 0n 0 2n 0 3n {vdd} 48n {vdd} 49n 0 102n 0 103n {vdd} 148n {vdd} 149n 0 202n 0 203n {vdd}
+ 248n {vdd} 249n 0 302n 0 303n {vdd} 348n {vdd} 349n 0 402n 0 403n {vdd} 448n {vdd} 449n 0
+ 502n 0 503n {vdd} 548n {vdd} 549n 0 602n 0 603n {vdd} 648n {vdd} 649n 0 702n 0 703n {vdd}
+ 748n {vdd} 749n 0 802n 0 803n {vdd} 848n {vdd} 849n 0 902n 0 903n {vdd} 948n {vdd} 949n 0
+ 1002n 0 1003n {vdd} 1048n {vdd} 1049n 0 1102n 0 1103n {vdd} 1148n {vdd} 1149n 0 1202n 0
+ 1203n {vdd} 1248n {vdd} 1249n 0 1302n 0 1303n {vdd} 1348n {vdd} 1349n 0 1402n 0 1403n {vdd}
+ 1448n {vdd} 1449n 0 1502n 0 1503n {vdd} 1548n {vdd} 1549n 0 1602n 0 1603n {vdd} 1648n {vdd}
+ 1649n 0 1702n 0 1703n {vdd} 1748n {vdd} 1749n 0 1802n 0 1803n {vdd} 1848n {vdd} 1849n 0 1902n 0
+ 1903n {vdd} 1948n {vdd} 1949n 0 2002n 0 2003n {vdd} 2048n {vdd} 2049n 0 2102n 0 2103n {vdd}
+ 2148n {vdd} 2149n 0 2202n 0 2203n {vdd} 2248n {vdd} 2249n 0 2302n 0 2303n {vdd} 2348n {vdd}
+ 2349n 0 2402n 0 2403n {vdd} 2448n {vdd} 2449n 0 2502n 0 2503n {vdd} 2548n {vdd} 2549n 0 2602n 0
+ 2603n {vdd} 2648n {vdd} 2649n 0 2702n 0 2703n {vdd} 2748n {vdd} 2749n 0 2802n 0 2803n {vdd}
+ 2848n {vdd} 2849n 0 2902n 0 2903n {vdd} 2948n {vdd} 2949n 0 3002n 0 3003n {vdd} 3048n {vdd}
+ 3049n {held*vdd} )
Vp1b     p1b     0       dc {(1-held)*vdd} pwl(
+ 0n {vdd} 2n {vdd} 3n 0 48n 0 49n {vdd} 102n {vdd} 103n 0 148n 0 149n {vdd} 202n {vdd} 203n 0
+ 248n 0 249n {vdd} 302n {vdd} 303n 0 348n 0 349n {vdd} 402n {vdd} 403n 0 448n 0 449n {vdd}
+ 502n {vdd} 503n 0 548n 0 549n {vdd} 602n {vdd} 603n 0 648n 0 649n {vdd} 702n {vdd} 703n 0
+ 748n 0 749n {vdd} 802n {vdd} 803n 0 848n 0 849n {vdd} 902n {vdd} 903n 0 948n 0 949n {vdd}
+ 1002n {vdd} 1003n 0 1048n 0 1049n {vdd} 1102n {vdd} 1103n 0 1148n 0 1149n {vdd} 1202n {vdd}
+ 1203n 0 1248n 0 1249n {vdd} 1302n {vdd} 1303n 0 1348n 0 1349n {vdd} 1402n {vdd} 1403n 0 1448n 0
+ 1449n {vdd} 1502n {vdd} 1503n 0 1548n 0 1549n {vdd} 1602n {vdd} 1603n 0 1648n 0 1649n {vdd}
+ 1702n {vdd} 1703n 0 1748n 0 1749n {vdd} 1802n {vdd} 1803n 0 1848n 0 1849n {vdd} 1902n {vdd}
+ 1903n 0 1948n 0 1949n {vdd} 2002n {vdd} 2003n 0 2048n 0 2049n {vdd} 2102n {vdd} 2103n 0 2148n 0
+ 2149n {vdd} 2202n {vdd} 2203n 0 2248n 0 2249n {vdd} 2302n {vdd} 2303n 0 2348n 0 2349n {vdd}
+ 2402n {vdd} 2403n 0 2448n 0 2449n {vdd} 2502n {vdd} 2503n 0 2548n 0 2549n {vdd} 2602n {vdd}
+ 2603n 0 2648n 0 2649n {vdd} 2702n {vdd} 2703n 0 2748n 0 2749n {vdd} 2802n {vdd} 2803n 0 2848n 0
+ 2849n {vdd} 2902n {vdd} 2903n 0 2948n 0 2949n {vdd} 3002n {vdd} 3003n 0 3048n 0
+ 3049n {(1-held)*vdd} )
Vp1d     p1d     0       dc {held*vdd} pwl(
+ 0n 0 3.5n 0 4.5n {vdd} 49.5n {vdd} 50.5n 0 103.5n 0 104.5n {vdd} 149.5n {vdd} 150.5n 0 203.5n 0
+ 204.5n {vdd} 249.5n {vdd} 250.5n 0 303.5n 0 304.5n {vdd} 349.5n {vdd} 350.5n 0 403.5n 0
+ 404.5n {vdd} 449.5n {vdd} 450.5n 0 503.5n 0 504.5n {vdd} 549.5n {vdd} 550.5n 0 603.5n 0
+ 604.5n {vdd} 649.5n {vdd} 650.5n 0 703.5n 0 704.5n {vdd} 749.5n {vdd} 750.5n 0 803.5n 0
+ 804.5n {vdd} 849.5n {vdd} 850.5n 0 903.5n 0 904.5n {vdd} 949.5n {vdd} 950.5n 0 1003.5n 0
+ 1004.5n {vdd} 1049.5n {vdd} 1050.5n 0 1103.5n 0 1104.5n {vdd} 1149.5n {vdd} 1150.5n 0 1203.5n 0
+ 1204.5n {vdd} 1249.5n {vdd} 1250.5n 0 1303.5n 0 1304.5n {vdd} 1349.5n {vdd} 1350.5n 0 1403.5n 0
+ 1404.5n {vdd} 1449.5n {vdd} 1450.5n 0 1503.5n 0 1504.5n {vdd} 1549.5n {vdd} 1550.5n 0 1603.5n 0
+ 1604.5n {vdd} 1649.5n {vdd} 1650.5n 0 1703.5n 0 1704.5n {vdd} 1749.5n {vdd} 1750.5n 0 1803.5n 0
+ 1804.5n {vdd} 1849.5n {vdd} 1850.5n 0 1903.5n 0 1904.5n {vdd} 1949.5n {vdd} 1950.5n 0 2003.5n 0
+ 2004.5n {vdd} 2049.5n {vdd} 2050.5n 0 2103.5n 0 2104.5n {vdd} 2149.5n {vdd} 2150.5n 0 2203.5n 0
+ 2204.5n {vdd} 2249.5n {vdd} 2250.5n 0 2303.5n 0 2304.5n {vdd} 2349.5n {vdd} 2350.5n 0 2403.5n 0
+ 2404.5n {vdd} 2449.5n {vdd} 2450.5n 0 2503.5n 0 2504.5n {vdd} 2549.5n {vdd} 2550.5n 0 2603.5n 0
+ 2604.5n {vdd} 2649.5n {vdd} 2650.5n 0 2703.5n 0 2704.5n {vdd} 2749.5n {vdd} 2750.5n 0 2803.5n 0
+ 2804.5n {vdd} 2849.5n {vdd} 2850.5n 0 2903.5n 0 2904.5n {vdd} 2949.5n {vdd} 2950.5n 0 3003.5n 0
+ 3004.5n {vdd} 3049.5n {vdd} 3050.5n {held*vdd} )
Vp1db    p1db    0       dc {(1-held)*vdd} pwl(
+ 0n {vdd} 3.5n {vdd} 4.5n 0 49.5n 0 50.5n {vdd} 103.5n {vdd} 104.5n 0 149.5n 0 150.5n {vdd}
+ 203.5n {vdd} 204.5n 0 249.5n 0 250.5n {vdd} 303.5n {vdd} 304.5n 0 349.5n 0 350.5n {vdd}
+ 403.5n {vdd} 404.5n 0 449.5n 0 450.5n {vdd} 503.5n {vdd} 504.5n 0 549.5n 0 550.5n {vdd}
+ 603.5n {vdd} 604.5n 0 649.5n 0 650.5n {vdd} 703.5n {vdd} 704.5n 0 749.5n 0 750.5n {vdd}
+ 803.5n {vdd} 804.5n 0 849.5n 0 850.5n {vdd} 903.5n {vdd} 904.5n 0 949.5n 0 950.5n {vdd}
+ 1003.5n {vdd} 1004.5n 0 1049.5n 0 1050.5n {vdd} 1103.5n {vdd} 1104.5n 0 1149.5n 0 1150.5n {vdd}
+ 1203.5n {vdd} 1204.5n 0 1249.5n 0 1250.5n {vdd} 1303.5n {vdd} 1304.5n 0 1349.5n 0 1350.5n {vdd}
+ 1403.5n {vdd} 1404.5n 0 1449.5n 0 1450.5n {vdd} 1503.5n {vdd} 1504.5n 0 1549.5n 0 1550.5n {vdd}
+ 1603.5n {vdd} 1604.5n 0 1649.5n 0 1650.5n {vdd} 1703.5n {vdd} 1704.5n 0 1749.5n 0 1750.5n {vdd}
+ 1803.5n {vdd} 1804.5n 0 1849.5n 0 1850.5n {vdd} 1903.5n {vdd} 1904.5n 0 1949.5n 0 1950.5n {vdd}
+ 2003.5n {vdd} 2004.5n 0 2049.5n 0 2050.5n {vdd} 2103.5n {vdd} 2104.5n 0 2149.5n 0 2150.5n {vdd}
+ 2203.5n {vdd} 2204.5n 0 2249.5n 0 2250.5n {vdd} 2303.5n {vdd} 2304.5n 0 2349.5n 0 2350.5n {vdd}
+ 2403.5n {vdd} 2404.5n 0 2449.5n 0 2450.5n {vdd} 2503.5n {vdd} 2504.5n 0 2549.5n 0 2550.5n {vdd}
+ 2603.5n {vdd} 2604.5n 0 2649.5n 0 2650.5n {vdd} 2703.5n {vdd} 2704.5n 0 2749.5n 0 2750.5n {vdd}
+ 2803.5n {vdd} 2804.5n 0 2849.5n 0 2850.5n {vdd} 2903.5n {vdd} 2904.5n 0 2949.5n 0 2950.5n {vdd}
+ 3003.5n {vdd} 3004.5n 0 3049.5n 0 3050.5n {(1-held)*vdd} )
Vp2      p2      0       dc {(1-held)*vdd} pwl(
+ 0n 0 52n 0 53n {vdd} 98n {vdd} 99n 0 152n 0 153n {vdd} 198n {vdd} 199n 0 252n 0 253n {vdd}
+ 298n {vdd} 299n 0 352n 0 353n {vdd} 398n {vdd} 399n 0 452n 0 453n {vdd} 498n {vdd} 499n 0
+ 552n 0 553n {vdd} 598n {vdd} 599n 0 652n 0 653n {vdd} 698n {vdd} 699n 0 752n 0 753n {vdd}
+ 798n {vdd} 799n 0 852n 0 853n {vdd} 898n {vdd} 899n 0 952n 0 953n {vdd} 998n {vdd} 999n 0
+ 1052n 0 1053n {vdd} 1098n {vdd} 1099n 0 1152n 0 1153n {vdd} 1198n {vdd} 1199n 0 1252n 0
+ 1253n {vdd} 1298n {vdd} 1299n 0 1352n 0 1353n {vdd} 1398n {vdd} 1399n 0 1452n 0 1453n {vdd}
+ 1498n {vdd} 1499n 0 1552n 0 1553n {vdd} 1598n {vdd} 1599n 0 1652n 0 1653n {vdd} 1698n {vdd}
+ 1699n 0 1752n 0 1753n {vdd} 1798n {vdd} 1799n 0 1852n 0 1853n {vdd} 1898n {vdd} 1899n 0 1952n 0
+ 1953n {vdd} 1998n {vdd} 1999n 0 2052n 0 2053n {vdd} 2098n {vdd} 2099n 0 2152n 0 2153n {vdd}
+ 2198n {vdd} 2199n 0 2252n 0 2253n {vdd} 2298n {vdd} 2299n 0 2352n 0 2353n {vdd} 2398n {vdd}
+ 2399n 0 2452n 0 2453n {vdd} 2498n {vdd} 2499n 0 2552n 0 2553n {vdd} 2598n {vdd} 2599n 0 2652n 0
+ 2653n {vdd} 2698n {vdd} 2699n 0 2752n 0 2753n {vdd} 2798n {vdd} 2799n 0 2852n 0 2853n {vdd}
+ 2898n {vdd} 2899n 0 2952n 0 2953n {vdd} 2998n {vdd} 2999n 0 3052n 0 3053n {(1-held)*vdd} )
Vp2b     p2b     0       dc {held*vdd} pwl(
+ 0n {vdd} 52n {vdd} 53n 0 98n 0 99n {vdd} 152n {vdd} 153n 0 198n 0 199n {vdd} 252n {vdd} 253n 0
+ 298n 0 299n {vdd} 352n {vdd} 353n 0 398n 0 399n {vdd} 452n {vdd} 453n 0 498n 0 499n {vdd}
+ 552n {vdd} 553n 0 598n 0 599n {vdd} 652n {vdd} 653n 0 698n 0 699n {vdd} 752n {vdd} 753n 0
+ 798n 0 799n {vdd} 852n {vdd} 853n 0 898n 0 899n {vdd} 952n {vdd} 953n 0 998n 0 999n {vdd}
+ 1052n {vdd} 1053n 0 1098n 0 1099n {vdd} 1152n {vdd} 1153n 0 1198n 0 1199n {vdd} 1252n {vdd}
+ 1253n 0 1298n 0 1299n {vdd} 1352n {vdd} 1353n 0 1398n 0 1399n {vdd} 1452n {vdd} 1453n 0 1498n 0
+ 1499n {vdd} 1552n {vdd} 1553n 0 1598n 0 1599n {vdd} 1652n {vdd} 1653n 0 1698n 0 1699n {vdd}
+ 1752n {vdd} 1753n 0 1798n 0 1799n {vdd} 1852n {vdd} 1853n 0 1898n 0 1899n {vdd} 1952n {vdd}
+ 1953n 0 1998n 0 1999n {vdd} 2052n {vdd} 2053n 0 2098n 0 2099n {vdd} 2152n {vdd} 2153n 0 2198n 0
+ 2199n {vdd} 2252n {vdd} 2253n 0 2298n 0 2299n {vdd} 2352n {vdd} 2353n 0 2398n 0 2399n {vdd}
+ 2452n {vdd} 2453n 0 2498n 0 2499n {vdd} 2552n {vdd} 2553n 0 2598n 0 2599n {vdd} 2652n {vdd}
+ 2653n 0 2698n 0 2699n {vdd} 2752n {vdd} 2753n 0 2798n 0 2799n {vdd} 2852n {vdd} 2853n 0 2898n 0
+ 2899n {vdd} 2952n {vdd} 2953n 0 2998n 0 2999n {vdd} 3052n {vdd} 3053n {held*vdd} )
Vp2d     p2d     0       dc {(1-held)*vdd} pwl(
+ 0n 0 53.5n 0 54.5n {vdd} 99.5n {vdd} 100.5n 0 153.5n 0 154.5n {vdd} 199.5n {vdd} 200.5n 0
+ 253.5n 0 254.5n {vdd} 299.5n {vdd} 300.5n 0 353.5n 0 354.5n {vdd} 399.5n {vdd} 400.5n 0
+ 453.5n 0 454.5n {vdd} 499.5n {vdd} 500.5n 0 553.5n 0 554.5n {vdd} 599.5n {vdd} 600.5n 0
+ 653.5n 0 654.5n {vdd} 699.5n {vdd} 700.5n 0 753.5n 0 754.5n {vdd} 799.5n {vdd} 800.5n 0
+ 853.5n 0 854.5n {vdd} 899.5n {vdd} 900.5n 0 953.5n 0 954.5n {vdd} 999.5n {vdd} 1000.5n 0
+ 1053.5n 0 1054.5n {vdd} 1099.5n {vdd} 1100.5n 0 1153.5n 0 1154.5n {vdd} 1199.5n {vdd} 1200.5n 0
+ 1253.5n 0 1254.5n {vdd} 1299.5n {vdd} 1300.5n 0 1353.5n 0 1354.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1453.5n 0 1454.5n {vdd} 1499.5n {vdd} 1500.5n 0 1553.5n 0 1554.5n {vdd} 1599.5n {vdd} 1600.5n 0
+ 1653.5n 0 1654.5n {vdd} 1699.5n {vdd} 1700.5n 0 1753.5n 0 1754.5n {vdd} 1799.5n {vdd} 1800.5n 0
+ 1853.5n 0 1854.5n {vdd} 1899.5n {vdd} 1900.5n 0 1953.5n 0 1954.5n {vdd} 1999.5n {vdd} 2000.5n 0
+ 2053.5n 0 2054.5n {vdd} 2099.5n {vdd} 2100.5n 0 2153.5n 0 2154.5n {vdd} 2199.5n {vdd} 2200.5n 0
+ 2253.5n 0 2254.5n {vdd} 2299.5n {vdd} 2300.5n 0 2353.5n 0 2354.5n {vdd} 2399.5n {vdd} 2400.5n 0
+ 2453.5n 0 2454.5n {vdd} 2499.5n {vdd} 2500.5n 0 2553.5n 0 2554.5n {vdd} 2599.5n {vdd} 2600.5n 0
+ 2653.5n 0 2654.5n {vdd} 2699.5n {vdd} 2700.5n 0 2753.5n 0 2754.5n {vdd} 2799.5n {vdd} 2800.5n 0
+ 2853.5n 0 2854.5n {vdd} 2899.5n {vdd} 2900.5n 0 2953.5n 0 2954.5n {vdd} 2999.5n {vdd} 3000.5n 0
+ 3053.5n 0 3054.5n {(1-held)*vdd} )
Vp2db    p2db    0       dc {held*vdd} pwl(
+ 0n {vdd} 53.5n {vdd} 54.5n 0 99.5n 0 100.5n {vdd} 153.5n {vdd} 154.5n 0 199.5n 0 200.5n {vdd}
+ 253.5n {vdd} 254.5n 0 299.5n 0 300.5n {vdd} 353.5n {vdd} 354.5n 0 399.5n 0 400.5n {vdd}
+ 453.5n {vdd} 454.5n 0 499.5n 0 500.5n {vdd} 553.5n {vdd} 554.5n 0 599.5n 0 600.5n {vdd}
+ 653.5n {vdd} 654.5n 0 699.5n 0 700.5n {vdd} 753.5n {vdd} 754.5n 0 799.5n 0 800.5n {vdd}
+ 853.5n {vdd} 854.5n 0 899.5n 0 900.5n {vdd} 953.5n {vdd} 954.5n 0 999.5n 0 1000.5n {vdd}
+ 1053.5n {vdd} 1054.5n 0 1099.5n 0 1100.5n {vdd} 1153.5n {vdd} 1154.5n 0 1199.5n 0 1200.5n {vdd}
+ 1253.5n {vdd} 1254.5n 0 1299.5n 0 1300.5n {vdd} 1353.5n {vdd} 1354.5n 0 1399.5n 0 1400.5n {vdd}
+ 1453.5n {vdd} 1454.5n 0 1499.5n 0 1500.5n {vdd} 1553.5n {vdd} 1554.5n 0 1599.5n 0 1600.5n {vdd}
+ 1653.5n {vdd} 1654.5n 0 1699.5n 0 1700.5n {vdd} 1753.5n {vdd} 1754.5n 0 1799.5n 0 1800.5n {vdd}
+ 1853.5n {vdd} 1854.5n 0 1899.5n 0 1900.5n {vdd} 1953.5n {vdd} 1954.5n 0 1999.5n 0 2000.5n {vdd}
+ 2053.5n {vdd} 2054.5n 0 2099.5n 0 2100.5n {vdd} 2153.5n {vdd} 2154.5n 0 2199.5n 0 2200.5n {vdd}
+ 2253.5n {vdd} 2254.5n 0 2299.5n 0 2300.5n {vdd} 2353.5n {vdd} 2354.5n 0 2399.5n 0 2400.5n {vdd}
+ 2453.5n {vdd} 2454.5n 0 2499.5n 0 2500.5n {vdd} 2553.5n {vdd} 2554.5n 0 2599.5n 0 2600.5n {vdd}
+ 2653.5n {vdd} 2654.5n 0 2699.5n 0 2700.5n {vdd} 2753.5n {vdd} 2754.5n 0 2799.5n 0 2800.5n {vdd}
+ 2853.5n {vdd} 2854.5n 0 2899.5n 0 2900.5n {vdd} 2953.5n {vdd} 2954.5n 0 2999.5n 0 3000.5n {vdd}
+ 3053.5n {vdd} 3054.5n {held*vdd} )

* ---- reset gating ------------------------------------------------------------------
* rst gates the phase-2 switches and moves in phase 1; rst_late gates the
* phase-1 switches and moves in phase 2, so no switch changes phase while closed.
Vrst    rst      0      dc {reset*vdd} pwl(0 {vdd} 2010n {vdd} 2010.5n {reset*vdd})
Vrstl   rst_late 0      dc {reset*vdd} pwl(0 {vdd} 2060n {vdd} 2060.5n {reset*vdd})
Bp2r    p2_run   0      V = v(p2) * (1 - v(rst) / v(vdd))
Bp2rb   p2_runb  0      V = v(vdd) - v(p2_run)
Bp2s    p2_rst   0      V = v(p2) * v(rst) / v(vdd)
Bp2sb   p2_rstb  0      V = v(vdd) - v(p2_rst)
Bp2dr   p2d_run  0      V = v(p2d) * (1 - v(rst) / v(vdd))
Bp2drb  p2d_runb 0      V = v(vdd) - v(p2d_run)
Bp2ds   p2d_rst  0      V = v(p2d) * v(rst) / v(vdd)
Bp2dsb  p2d_rstb 0      V = v(vdd) - v(p2d_rst)
Bp1dr   p1d_run  0      V = v(p1d) * (1 - v(rst_late) / v(vdd))
Bp1drb  p1d_runb 0      V = v(vdd) - v(p1d_run)
Bp1ds   p1d_rst  0      V = v(p1d) * v(rst_late) / v(vdd)
Bp1dsb  p1d_rstb 0      V = v(vdd) - v(p1d_rst)
Vt0     trim0   0       0
Vt1     trim1   0       0
Vt2     trim2   0       0
Vt3     trim3   0       0
Vt4     trim4   0       {vdd}
Vin_en  in_en   0       {vdd}
Vinject inject  0       0

* ---- Ki core with its loop open at the probe ---------------------------------
Xdut    v1 cct ccb nbias pbias retbias vcm vcmi vcma p1 p1b p2 p2b p2d p2db
+       p1d_run p1d_runb p1d_rst p1d_rstb a2 v2 s2 vdd 0 ki_core

* ---- Nagaraj integrator, input branch and next section ----------------------
* Amplifier 1 keeps its own loop closed (a1 is v1).
Xnag    v1 v1 v2 cct ccb trim0 trim1 trim2 trim3 trim4 vcm vcmi vcma nbias pbias retbias
+       p1 p1b p1d p1db p2 p2b p2d p2db p2_run p2_runb p2_rst p2_rstb
+       p2d_run p2d_runb p2d_rst p2d_rstb vdd 0 nagaraj
Xin     vin vcm vcmi s2 in_en inject p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch
Vnext   next_src 0      0.93
Rnext   next_src next_vcmi 50
Rnsum   next_src next_s2   50
Xnext   v2 vcm next_vcmi next_s2 in_en inject p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch

* ---- probe: series voltage, ammeter, shunt current --------------------------
Vinj2   a2      m2      dc 0 ac 0
Vamm2   m2      v2      0
Iinj2   0       v2      dc 0 ac 0

* ---- DC servo of each amplifier input ---------------------------------------
* The summing node has no DC path in a held phase. A 1 GH choke sets each
* amplifier input so its output sits at vcm, and is open at the loop's
* frequencies. A servo gain of 10 leaves each output within a few mV of vcm
* and keeps the DC loop gain low enough for the .op to converge.
Bsrv1   srv1    0       V = v(vcma) + 0.1 * tanh(10 * (v(v1) - v(vcm)) / 0.1)
Lsrv1   srv1    xnag.n1 1G
Bsrv2   srv2    0       V = v(vcma) + 0.1 * tanh(10 * (v(a2) - v(vcm)) / 0.1)
Lsrv2   srv2    xdut.n2 1G

* ---- keepers of floating nets --------------------------------------------------
* 10 Mohm to a source that is set, before the .op, to the level the clocked run
* left on the net. With 1 Gohm the leakage at ff_hot moved the phase-1 plates
* by 0.7 V and half opened their switches. 10 Mohm is far above every node's
* impedance at the crossover.
Rk0   xnag.xs1.gate                    k0   10meg
Vk0   k0   0 dc 0
Rk1   xnag.xs1.top                     k1   10meg
Vk1   k1   0 dc 0
Rk2   xnag.xs1.release                 k2   10meg
Vk2   k2   0 dc 0
Rk3   xnag.xd1.gate                    k3   10meg
Vk3   k3   0 dc 0
Rk4   xnag.xd1.top                     k4   10meg
Vk4   k4   0 dc 0
Rk5   xnag.xd1.release                 k5   10meg
Vk5   k5   0 dc 0
Rk6   xnag.xh1n.gate                   k6   10meg
Vk6   k6   0 dc 0
Rk7   xnag.xh1n.top                    k7   10meg
Vk7   k7   0 dc 0
Rk8   xnag.xh1n.release                k8   10meg
Vk8   k8   0 dc 0
Rk9   xnag.xh1r.gate                   k9   10meg
Vk9   k9   0 dc 0
Rk10  xnag.xh1r.top                    k10  10meg
Vk10  k10  0 dc 0
Rk11  xnag.xh1r.release                k11  10meg
Vk11  k11  0 dc 0
Rk12  xnag.xccs.gate                   k12  10meg
Vk12  k12  0 dc 0
Rk13  xnag.xccs.top                    k13  10meg
Vk13  k13  0 dc 0
Rk14  xnag.xccs.release                k14  10meg
Vk14  k14  0 dc 0
Rk15  xnag.xccr.gate                   k15  10meg
Vk15  k15  0 dc 0
Rk16  xnag.xccr.top                    k16  10meg
Vk16  k16  0 dc 0
Rk17  xnag.xccr.release                k17  10meg
Vk17  k17  0 dc 0
Rk18  xnag.xce.xfixed_top.gate         k18  10meg
Vk18  k18  0 dc 0
Rk19  xnag.xce.xfixed_top.top          k19  10meg
Vk19  k19  0 dc 0
Rk20  xnag.xce.xfixed_top.release      k20  10meg
Vk20  k20  0 dc 0
Rk21  xnag.xce.xfixed_park.gate        k21  10meg
Vk21  k21  0 dc 0
Rk22  xnag.xce.xfixed_park.top         k22  10meg
Vk22  k22  0 dc 0
Rk23  xnag.xce.xfixed_park.release     k23  10meg
Vk23  k23  0 dc 0
Rk24  xdut.xs2.gate                    k24  10meg
Vk24  k24  0 dc 0
Rk25  xdut.xs2.top                     k25  10meg
Vk25  k25  0 dc 0
Rk26  xdut.xs2.release                 k26  10meg
Vk26  k26  0 dc 0
Rk27  xdut.xd2.gate                    k27  10meg
Vk27  k27  0 dc 0
Rk28  xdut.xd2.top                     k28  10meg
Vk28  k28  0 dc 0
Rk29  xdut.xd2.release                 k29  10meg
Vk29  k29  0 dc 0
Rk30  xdut.xh2n.gate                   k30  10meg
Vk30  k30  0 dc 0
Rk31  xdut.xh2n.top                    k31  10meg
Vk31  k31  0 dc 0
Rk32  xdut.xh2n.release                k32  10meg
Vk32  k32  0 dc 0
Rk33  xdut.xh2r.gate                   k33  10meg
Vk33  k33  0 dc 0
Rk34  xdut.xh2r.top                    k34  10meg
Vk34  k34  0 dc 0
Rk35  xdut.xh2r.release                k35  10meg
Vk35  k35  0 dc 0
Rk36  xdut.xat2.gate                   k36  10meg
Vk36  k36  0 dc 0
Rk37  xdut.xat2.top                    k37  10meg
Vk37  k37  0 dc 0
Rk38  xdut.xat2.release                k38  10meg
Vk38  k38  0 dc 0
Rk39  xdut.xat1.gate                   k39  10meg
Vk39  k39  0 dc 0
Rk40  xdut.xat1.top                    k40  10meg
Vk40  k40  0 dc 0
Rk41  xdut.xat1.release                k41  10meg
Vk41  k41  0 dc 0
Rk42  xin.xtop_sample.gate             k42  10meg
Vk42  k42  0 dc 0
Rk43  xin.xtop_sample.top              k43  10meg
Vk43  k43  0 dc 0
Rk44  xin.xtop_sample.release          k44  10meg
Vk44  k44  0 dc 0
Rk45  xin.xtop_deliver.gate            k45  10meg
Vk45  k45  0 dc 0
Rk46  xin.xtop_deliver.top             k46  10meg
Vk46  k46  0 dc 0
Rk47  xin.xtop_deliver.release         k47  10meg
Vk47  k47  0 dc 0
Rk48  xnext.xtop_sample.gate           k48  10meg
Vk48  k48  0 dc 0
Rk49  xnext.xtop_sample.top            k49  10meg
Vk49  k49  0 dc 0
Rk50  xnext.xtop_sample.release        k50  10meg
Vk50  k50  0 dc 0
Rk51  xnext.xtop_deliver.gate          k51  10meg
Vk51  k51  0 dc 0
Rk52  xnext.xtop_deliver.top           k52  10meg
Vk52  k52  0 dc 0
Rk53  xnext.xtop_deliver.release       k53  10meg
Vk53  k53  0 dc 0
Rk54  xnag.d1                          k54  10meg
Vk54  k54  0 dc 0
Rk55  xnag.s1                          k55  10meg
Vk55  k55  0 dc 0
Rk56  xnag.h1                          k56  10meg
Vk56  k56  0 dc 0
Rk57  xnag.xce.top_fixed               k57  10meg
Vk57  k57  0 dc 0
Rk58  xnag.xce.bottom_fixed            k58  10meg
Vk58  k58  0 dc 0
Rk59  xdut.d2                          k59  10meg
Vk59  k59  0 dc 0
Rk60  xdut.h2                          k60  10meg
Vk60  k60  0 dc 0
Rk61  xdut.at                          k61  10meg
Vk61  k61  0 dc 0
Rk62  xdut.ab                          k62  10meg
Vk62  k62  0 dc 0
Rk63  s2                               k63  10meg
Vk63  k63  0 dc 0
Rk64  cct                              k64  10meg
Vk64  k64  0 dc 0
Rk65  ccb                              k65  10meg
Vk65  k65  0 dc 0
Rk66  xin.top                          k66  10meg
Vk66  k66  0 dc 0
Rk67  xin.bottom                       k67  10meg
Vk67  k67  0 dc 0
Rk68  xnext.top                        k68  10meg
Vk68  k68  0 dc 0
Rk69  xnext.bottom                     k69  10meg
Vk69  k69  0 dc 0

.control
* ---- p1_reset
alterparam held = 1
alterparam reset = 1
reset
save v(v1) v(a2) v(v2) i(vamm2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late) v(xnag.xs1.gate) v(xnag.xs1.top) v(xnag.xs1.release) v(xnag.xd1.gate) v(xnag.xd1.top) v(xnag.xd1.release) v(xnag.xh1n.gate) v(xnag.xh1n.top) v(xnag.xh1n.release) v(xnag.xh1r.gate) v(xnag.xh1r.top) v(xnag.xh1r.release) v(xnag.xccs.gate) v(xnag.xccs.top) v(xnag.xccs.release) v(xnag.xccr.gate) v(xnag.xccr.top) v(xnag.xccr.release) v(xnag.xce.xfixed_top.gate) v(xnag.xce.xfixed_top.top) v(xnag.xce.xfixed_top.release) v(xnag.xce.xfixed_park.gate) v(xnag.xce.xfixed_park.top) v(xnag.xce.xfixed_park.release) v(xdut.xs2.gate) v(xdut.xs2.top) v(xdut.xs2.release) v(xdut.xd2.gate) v(xdut.xd2.top) v(xdut.xd2.release) v(xdut.xh2n.gate) v(xdut.xh2n.top) v(xdut.xh2n.release) v(xdut.xh2r.gate) v(xdut.xh2r.top) v(xdut.xh2r.release) v(xdut.xat2.gate) v(xdut.xat2.top) v(xdut.xat2.release) v(xdut.xat1.gate) v(xdut.xat1.top) v(xdut.xat1.release) v(xin.xtop_sample.gate) v(xin.xtop_sample.top) v(xin.xtop_sample.release) v(xin.xtop_deliver.gate) v(xin.xtop_deliver.top) v(xin.xtop_deliver.release) v(xnext.xtop_sample.gate) v(xnext.xtop_sample.top) v(xnext.xtop_sample.release) v(xnext.xtop_deliver.gate) v(xnext.xtop_deliver.top) v(xnext.xtop_deliver.release) v(xnag.d1) v(xnag.s1) v(xnag.h1) v(xnag.xce.top_fixed) v(xnag.xce.bottom_fixed) v(xdut.d2) v(xdut.h2) v(xdut.at) v(xdut.ab) v(s2) v(cct) v(ccb) v(xin.top) v(xin.bottom) v(xnext.top) v(xnext.bottom)
tran 0.5n 3202n 3182n
let last = length(time) - 1
let level = v(xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xnag.xs1.top)[last]
alter vk1 dc = $&level
let level = v(xnag.xs1.release)[last]
alter vk2 dc = $&level
let level = v(xnag.xd1.gate)[last]
alter vk3 dc = $&level
let level = v(xnag.xd1.top)[last]
alter vk4 dc = $&level
let level = v(xnag.xd1.release)[last]
alter vk5 dc = $&level
let level = v(xnag.xh1n.gate)[last]
alter vk6 dc = $&level
let level = v(xnag.xh1n.top)[last]
alter vk7 dc = $&level
let level = v(xnag.xh1n.release)[last]
alter vk8 dc = $&level
let level = v(xnag.xh1r.gate)[last]
alter vk9 dc = $&level
let level = v(xnag.xh1r.top)[last]
alter vk10 dc = $&level
let level = v(xnag.xh1r.release)[last]
alter vk11 dc = $&level
let level = v(xnag.xccs.gate)[last]
alter vk12 dc = $&level
let level = v(xnag.xccs.top)[last]
alter vk13 dc = $&level
let level = v(xnag.xccs.release)[last]
alter vk14 dc = $&level
let level = v(xnag.xccr.gate)[last]
alter vk15 dc = $&level
let level = v(xnag.xccr.top)[last]
alter vk16 dc = $&level
let level = v(xnag.xccr.release)[last]
alter vk17 dc = $&level
let level = v(xnag.xce.xfixed_top.gate)[last]
alter vk18 dc = $&level
let level = v(xnag.xce.xfixed_top.top)[last]
alter vk19 dc = $&level
let level = v(xnag.xce.xfixed_top.release)[last]
alter vk20 dc = $&level
let level = v(xnag.xce.xfixed_park.gate)[last]
alter vk21 dc = $&level
let level = v(xnag.xce.xfixed_park.top)[last]
alter vk22 dc = $&level
let level = v(xnag.xce.xfixed_park.release)[last]
alter vk23 dc = $&level
let level = v(xdut.xs2.gate)[last]
alter vk24 dc = $&level
let level = v(xdut.xs2.top)[last]
alter vk25 dc = $&level
let level = v(xdut.xs2.release)[last]
alter vk26 dc = $&level
let level = v(xdut.xd2.gate)[last]
alter vk27 dc = $&level
let level = v(xdut.xd2.top)[last]
alter vk28 dc = $&level
let level = v(xdut.xd2.release)[last]
alter vk29 dc = $&level
let level = v(xdut.xh2n.gate)[last]
alter vk30 dc = $&level
let level = v(xdut.xh2n.top)[last]
alter vk31 dc = $&level
let level = v(xdut.xh2n.release)[last]
alter vk32 dc = $&level
let level = v(xdut.xh2r.gate)[last]
alter vk33 dc = $&level
let level = v(xdut.xh2r.top)[last]
alter vk34 dc = $&level
let level = v(xdut.xh2r.release)[last]
alter vk35 dc = $&level
let level = v(xdut.xat2.gate)[last]
alter vk36 dc = $&level
let level = v(xdut.xat2.top)[last]
alter vk37 dc = $&level
let level = v(xdut.xat2.release)[last]
alter vk38 dc = $&level
let level = v(xdut.xat1.gate)[last]
alter vk39 dc = $&level
let level = v(xdut.xat1.top)[last]
alter vk40 dc = $&level
let level = v(xdut.xat1.release)[last]
alter vk41 dc = $&level
let level = v(xin.xtop_sample.gate)[last]
alter vk42 dc = $&level
let level = v(xin.xtop_sample.top)[last]
alter vk43 dc = $&level
let level = v(xin.xtop_sample.release)[last]
alter vk44 dc = $&level
let level = v(xin.xtop_deliver.gate)[last]
alter vk45 dc = $&level
let level = v(xin.xtop_deliver.top)[last]
alter vk46 dc = $&level
let level = v(xin.xtop_deliver.release)[last]
alter vk47 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk48 dc = $&level
let level = v(xnext.xtop_sample.top)[last]
alter vk49 dc = $&level
let level = v(xnext.xtop_sample.release)[last]
alter vk50 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk51 dc = $&level
let level = v(xnext.xtop_deliver.top)[last]
alter vk52 dc = $&level
let level = v(xnext.xtop_deliver.release)[last]
alter vk53 dc = $&level
let level = v(xnag.d1)[last]
alter vk54 dc = $&level
let level = v(xnag.s1)[last]
alter vk55 dc = $&level
let level = v(xnag.h1)[last]
alter vk56 dc = $&level
let level = v(xnag.xce.top_fixed)[last]
alter vk57 dc = $&level
let level = v(xnag.xce.bottom_fixed)[last]
alter vk58 dc = $&level
let level = v(xdut.d2)[last]
alter vk59 dc = $&level
let level = v(xdut.h2)[last]
alter vk60 dc = $&level
let level = v(xdut.at)[last]
alter vk61 dc = $&level
let level = v(xdut.ab)[last]
alter vk62 dc = $&level
let level = v(s2)[last]
alter vk63 dc = $&level
let level = v(cct)[last]
alter vk64 dc = $&level
let level = v(ccb)[last]
alter vk65 dc = $&level
let level = v(xin.top)[last]
alter vk66 dc = $&level
let level = v(xin.bottom)[last]
alter vk67 dc = $&level
let level = v(xnext.top)[last]
alter vk68 dc = $&level
let level = v(xnext.bottom)[last]
alter vk69 dc = $&level
op
wrdata loop_p1_reset_op.txt v(v1) v(a2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late)
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_reset_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_reset_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

* ---- p1
alterparam held = 1
alterparam reset = 0
reset
save v(v1) v(a2) v(v2) i(vamm2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late) v(xnag.xs1.gate) v(xnag.xs1.top) v(xnag.xs1.release) v(xnag.xd1.gate) v(xnag.xd1.top) v(xnag.xd1.release) v(xnag.xh1n.gate) v(xnag.xh1n.top) v(xnag.xh1n.release) v(xnag.xh1r.gate) v(xnag.xh1r.top) v(xnag.xh1r.release) v(xnag.xccs.gate) v(xnag.xccs.top) v(xnag.xccs.release) v(xnag.xccr.gate) v(xnag.xccr.top) v(xnag.xccr.release) v(xnag.xce.xfixed_top.gate) v(xnag.xce.xfixed_top.top) v(xnag.xce.xfixed_top.release) v(xnag.xce.xfixed_park.gate) v(xnag.xce.xfixed_park.top) v(xnag.xce.xfixed_park.release) v(xdut.xs2.gate) v(xdut.xs2.top) v(xdut.xs2.release) v(xdut.xd2.gate) v(xdut.xd2.top) v(xdut.xd2.release) v(xdut.xh2n.gate) v(xdut.xh2n.top) v(xdut.xh2n.release) v(xdut.xh2r.gate) v(xdut.xh2r.top) v(xdut.xh2r.release) v(xdut.xat2.gate) v(xdut.xat2.top) v(xdut.xat2.release) v(xdut.xat1.gate) v(xdut.xat1.top) v(xdut.xat1.release) v(xin.xtop_sample.gate) v(xin.xtop_sample.top) v(xin.xtop_sample.release) v(xin.xtop_deliver.gate) v(xin.xtop_deliver.top) v(xin.xtop_deliver.release) v(xnext.xtop_sample.gate) v(xnext.xtop_sample.top) v(xnext.xtop_sample.release) v(xnext.xtop_deliver.gate) v(xnext.xtop_deliver.top) v(xnext.xtop_deliver.release) v(xnag.d1) v(xnag.s1) v(xnag.h1) v(xnag.xce.top_fixed) v(xnag.xce.bottom_fixed) v(xdut.d2) v(xdut.h2) v(xdut.at) v(xdut.ab) v(s2) v(cct) v(ccb) v(xin.top) v(xin.bottom) v(xnext.top) v(xnext.bottom)
tran 0.5n 3202n 3182n
let last = length(time) - 1
let level = v(xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xnag.xs1.top)[last]
alter vk1 dc = $&level
let level = v(xnag.xs1.release)[last]
alter vk2 dc = $&level
let level = v(xnag.xd1.gate)[last]
alter vk3 dc = $&level
let level = v(xnag.xd1.top)[last]
alter vk4 dc = $&level
let level = v(xnag.xd1.release)[last]
alter vk5 dc = $&level
let level = v(xnag.xh1n.gate)[last]
alter vk6 dc = $&level
let level = v(xnag.xh1n.top)[last]
alter vk7 dc = $&level
let level = v(xnag.xh1n.release)[last]
alter vk8 dc = $&level
let level = v(xnag.xh1r.gate)[last]
alter vk9 dc = $&level
let level = v(xnag.xh1r.top)[last]
alter vk10 dc = $&level
let level = v(xnag.xh1r.release)[last]
alter vk11 dc = $&level
let level = v(xnag.xccs.gate)[last]
alter vk12 dc = $&level
let level = v(xnag.xccs.top)[last]
alter vk13 dc = $&level
let level = v(xnag.xccs.release)[last]
alter vk14 dc = $&level
let level = v(xnag.xccr.gate)[last]
alter vk15 dc = $&level
let level = v(xnag.xccr.top)[last]
alter vk16 dc = $&level
let level = v(xnag.xccr.release)[last]
alter vk17 dc = $&level
let level = v(xnag.xce.xfixed_top.gate)[last]
alter vk18 dc = $&level
let level = v(xnag.xce.xfixed_top.top)[last]
alter vk19 dc = $&level
let level = v(xnag.xce.xfixed_top.release)[last]
alter vk20 dc = $&level
let level = v(xnag.xce.xfixed_park.gate)[last]
alter vk21 dc = $&level
let level = v(xnag.xce.xfixed_park.top)[last]
alter vk22 dc = $&level
let level = v(xnag.xce.xfixed_park.release)[last]
alter vk23 dc = $&level
let level = v(xdut.xs2.gate)[last]
alter vk24 dc = $&level
let level = v(xdut.xs2.top)[last]
alter vk25 dc = $&level
let level = v(xdut.xs2.release)[last]
alter vk26 dc = $&level
let level = v(xdut.xd2.gate)[last]
alter vk27 dc = $&level
let level = v(xdut.xd2.top)[last]
alter vk28 dc = $&level
let level = v(xdut.xd2.release)[last]
alter vk29 dc = $&level
let level = v(xdut.xh2n.gate)[last]
alter vk30 dc = $&level
let level = v(xdut.xh2n.top)[last]
alter vk31 dc = $&level
let level = v(xdut.xh2n.release)[last]
alter vk32 dc = $&level
let level = v(xdut.xh2r.gate)[last]
alter vk33 dc = $&level
let level = v(xdut.xh2r.top)[last]
alter vk34 dc = $&level
let level = v(xdut.xh2r.release)[last]
alter vk35 dc = $&level
let level = v(xdut.xat2.gate)[last]
alter vk36 dc = $&level
let level = v(xdut.xat2.top)[last]
alter vk37 dc = $&level
let level = v(xdut.xat2.release)[last]
alter vk38 dc = $&level
let level = v(xdut.xat1.gate)[last]
alter vk39 dc = $&level
let level = v(xdut.xat1.top)[last]
alter vk40 dc = $&level
let level = v(xdut.xat1.release)[last]
alter vk41 dc = $&level
let level = v(xin.xtop_sample.gate)[last]
alter vk42 dc = $&level
let level = v(xin.xtop_sample.top)[last]
alter vk43 dc = $&level
let level = v(xin.xtop_sample.release)[last]
alter vk44 dc = $&level
let level = v(xin.xtop_deliver.gate)[last]
alter vk45 dc = $&level
let level = v(xin.xtop_deliver.top)[last]
alter vk46 dc = $&level
let level = v(xin.xtop_deliver.release)[last]
alter vk47 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk48 dc = $&level
let level = v(xnext.xtop_sample.top)[last]
alter vk49 dc = $&level
let level = v(xnext.xtop_sample.release)[last]
alter vk50 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk51 dc = $&level
let level = v(xnext.xtop_deliver.top)[last]
alter vk52 dc = $&level
let level = v(xnext.xtop_deliver.release)[last]
alter vk53 dc = $&level
let level = v(xnag.d1)[last]
alter vk54 dc = $&level
let level = v(xnag.s1)[last]
alter vk55 dc = $&level
let level = v(xnag.h1)[last]
alter vk56 dc = $&level
let level = v(xnag.xce.top_fixed)[last]
alter vk57 dc = $&level
let level = v(xnag.xce.bottom_fixed)[last]
alter vk58 dc = $&level
let level = v(xdut.d2)[last]
alter vk59 dc = $&level
let level = v(xdut.h2)[last]
alter vk60 dc = $&level
let level = v(xdut.at)[last]
alter vk61 dc = $&level
let level = v(xdut.ab)[last]
alter vk62 dc = $&level
let level = v(s2)[last]
alter vk63 dc = $&level
let level = v(cct)[last]
alter vk64 dc = $&level
let level = v(ccb)[last]
alter vk65 dc = $&level
let level = v(xin.top)[last]
alter vk66 dc = $&level
let level = v(xin.bottom)[last]
alter vk67 dc = $&level
let level = v(xnext.top)[last]
alter vk68 dc = $&level
let level = v(xnext.bottom)[last]
alter vk69 dc = $&level
op
wrdata loop_p1_op.txt v(v1) v(a2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late)
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

* ---- p2
alterparam held = 0
alterparam reset = 0
reset
save v(v1) v(a2) v(v2) i(vamm2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late) v(xnag.xs1.gate) v(xnag.xs1.top) v(xnag.xs1.release) v(xnag.xd1.gate) v(xnag.xd1.top) v(xnag.xd1.release) v(xnag.xh1n.gate) v(xnag.xh1n.top) v(xnag.xh1n.release) v(xnag.xh1r.gate) v(xnag.xh1r.top) v(xnag.xh1r.release) v(xnag.xccs.gate) v(xnag.xccs.top) v(xnag.xccs.release) v(xnag.xccr.gate) v(xnag.xccr.top) v(xnag.xccr.release) v(xnag.xce.xfixed_top.gate) v(xnag.xce.xfixed_top.top) v(xnag.xce.xfixed_top.release) v(xnag.xce.xfixed_park.gate) v(xnag.xce.xfixed_park.top) v(xnag.xce.xfixed_park.release) v(xdut.xs2.gate) v(xdut.xs2.top) v(xdut.xs2.release) v(xdut.xd2.gate) v(xdut.xd2.top) v(xdut.xd2.release) v(xdut.xh2n.gate) v(xdut.xh2n.top) v(xdut.xh2n.release) v(xdut.xh2r.gate) v(xdut.xh2r.top) v(xdut.xh2r.release) v(xdut.xat2.gate) v(xdut.xat2.top) v(xdut.xat2.release) v(xdut.xat1.gate) v(xdut.xat1.top) v(xdut.xat1.release) v(xin.xtop_sample.gate) v(xin.xtop_sample.top) v(xin.xtop_sample.release) v(xin.xtop_deliver.gate) v(xin.xtop_deliver.top) v(xin.xtop_deliver.release) v(xnext.xtop_sample.gate) v(xnext.xtop_sample.top) v(xnext.xtop_sample.release) v(xnext.xtop_deliver.gate) v(xnext.xtop_deliver.top) v(xnext.xtop_deliver.release) v(xnag.d1) v(xnag.s1) v(xnag.h1) v(xnag.xce.top_fixed) v(xnag.xce.bottom_fixed) v(xdut.d2) v(xdut.h2) v(xdut.at) v(xdut.ab) v(s2) v(cct) v(ccb) v(xin.top) v(xin.bottom) v(xnext.top) v(xnext.bottom)
tran 0.5n 3202n 3182n
let last = length(time) - 1
let level = v(xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xnag.xs1.top)[last]
alter vk1 dc = $&level
let level = v(xnag.xs1.release)[last]
alter vk2 dc = $&level
let level = v(xnag.xd1.gate)[last]
alter vk3 dc = $&level
let level = v(xnag.xd1.top)[last]
alter vk4 dc = $&level
let level = v(xnag.xd1.release)[last]
alter vk5 dc = $&level
let level = v(xnag.xh1n.gate)[last]
alter vk6 dc = $&level
let level = v(xnag.xh1n.top)[last]
alter vk7 dc = $&level
let level = v(xnag.xh1n.release)[last]
alter vk8 dc = $&level
let level = v(xnag.xh1r.gate)[last]
alter vk9 dc = $&level
let level = v(xnag.xh1r.top)[last]
alter vk10 dc = $&level
let level = v(xnag.xh1r.release)[last]
alter vk11 dc = $&level
let level = v(xnag.xccs.gate)[last]
alter vk12 dc = $&level
let level = v(xnag.xccs.top)[last]
alter vk13 dc = $&level
let level = v(xnag.xccs.release)[last]
alter vk14 dc = $&level
let level = v(xnag.xccr.gate)[last]
alter vk15 dc = $&level
let level = v(xnag.xccr.top)[last]
alter vk16 dc = $&level
let level = v(xnag.xccr.release)[last]
alter vk17 dc = $&level
let level = v(xnag.xce.xfixed_top.gate)[last]
alter vk18 dc = $&level
let level = v(xnag.xce.xfixed_top.top)[last]
alter vk19 dc = $&level
let level = v(xnag.xce.xfixed_top.release)[last]
alter vk20 dc = $&level
let level = v(xnag.xce.xfixed_park.gate)[last]
alter vk21 dc = $&level
let level = v(xnag.xce.xfixed_park.top)[last]
alter vk22 dc = $&level
let level = v(xnag.xce.xfixed_park.release)[last]
alter vk23 dc = $&level
let level = v(xdut.xs2.gate)[last]
alter vk24 dc = $&level
let level = v(xdut.xs2.top)[last]
alter vk25 dc = $&level
let level = v(xdut.xs2.release)[last]
alter vk26 dc = $&level
let level = v(xdut.xd2.gate)[last]
alter vk27 dc = $&level
let level = v(xdut.xd2.top)[last]
alter vk28 dc = $&level
let level = v(xdut.xd2.release)[last]
alter vk29 dc = $&level
let level = v(xdut.xh2n.gate)[last]
alter vk30 dc = $&level
let level = v(xdut.xh2n.top)[last]
alter vk31 dc = $&level
let level = v(xdut.xh2n.release)[last]
alter vk32 dc = $&level
let level = v(xdut.xh2r.gate)[last]
alter vk33 dc = $&level
let level = v(xdut.xh2r.top)[last]
alter vk34 dc = $&level
let level = v(xdut.xh2r.release)[last]
alter vk35 dc = $&level
let level = v(xdut.xat2.gate)[last]
alter vk36 dc = $&level
let level = v(xdut.xat2.top)[last]
alter vk37 dc = $&level
let level = v(xdut.xat2.release)[last]
alter vk38 dc = $&level
let level = v(xdut.xat1.gate)[last]
alter vk39 dc = $&level
let level = v(xdut.xat1.top)[last]
alter vk40 dc = $&level
let level = v(xdut.xat1.release)[last]
alter vk41 dc = $&level
let level = v(xin.xtop_sample.gate)[last]
alter vk42 dc = $&level
let level = v(xin.xtop_sample.top)[last]
alter vk43 dc = $&level
let level = v(xin.xtop_sample.release)[last]
alter vk44 dc = $&level
let level = v(xin.xtop_deliver.gate)[last]
alter vk45 dc = $&level
let level = v(xin.xtop_deliver.top)[last]
alter vk46 dc = $&level
let level = v(xin.xtop_deliver.release)[last]
alter vk47 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk48 dc = $&level
let level = v(xnext.xtop_sample.top)[last]
alter vk49 dc = $&level
let level = v(xnext.xtop_sample.release)[last]
alter vk50 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk51 dc = $&level
let level = v(xnext.xtop_deliver.top)[last]
alter vk52 dc = $&level
let level = v(xnext.xtop_deliver.release)[last]
alter vk53 dc = $&level
let level = v(xnag.d1)[last]
alter vk54 dc = $&level
let level = v(xnag.s1)[last]
alter vk55 dc = $&level
let level = v(xnag.h1)[last]
alter vk56 dc = $&level
let level = v(xnag.xce.top_fixed)[last]
alter vk57 dc = $&level
let level = v(xnag.xce.bottom_fixed)[last]
alter vk58 dc = $&level
let level = v(xdut.d2)[last]
alter vk59 dc = $&level
let level = v(xdut.h2)[last]
alter vk60 dc = $&level
let level = v(xdut.at)[last]
alter vk61 dc = $&level
let level = v(xdut.ab)[last]
alter vk62 dc = $&level
let level = v(s2)[last]
alter vk63 dc = $&level
let level = v(cct)[last]
alter vk64 dc = $&level
let level = v(ccb)[last]
alter vk65 dc = $&level
let level = v(xin.top)[last]
alter vk66 dc = $&level
let level = v(xin.bottom)[last]
alter vk67 dc = $&level
let level = v(xnext.top)[last]
alter vk68 dc = $&level
let level = v(xnext.bottom)[last]
alter vk69 dc = $&level
op
wrdata loop_p2_op.txt v(v1) v(a2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late)
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

* ---- p2_reset
alterparam held = 0
alterparam reset = 1
reset
save v(v1) v(a2) v(v2) i(vamm2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late) v(xnag.xs1.gate) v(xnag.xs1.top) v(xnag.xs1.release) v(xnag.xd1.gate) v(xnag.xd1.top) v(xnag.xd1.release) v(xnag.xh1n.gate) v(xnag.xh1n.top) v(xnag.xh1n.release) v(xnag.xh1r.gate) v(xnag.xh1r.top) v(xnag.xh1r.release) v(xnag.xccs.gate) v(xnag.xccs.top) v(xnag.xccs.release) v(xnag.xccr.gate) v(xnag.xccr.top) v(xnag.xccr.release) v(xnag.xce.xfixed_top.gate) v(xnag.xce.xfixed_top.top) v(xnag.xce.xfixed_top.release) v(xnag.xce.xfixed_park.gate) v(xnag.xce.xfixed_park.top) v(xnag.xce.xfixed_park.release) v(xdut.xs2.gate) v(xdut.xs2.top) v(xdut.xs2.release) v(xdut.xd2.gate) v(xdut.xd2.top) v(xdut.xd2.release) v(xdut.xh2n.gate) v(xdut.xh2n.top) v(xdut.xh2n.release) v(xdut.xh2r.gate) v(xdut.xh2r.top) v(xdut.xh2r.release) v(xdut.xat2.gate) v(xdut.xat2.top) v(xdut.xat2.release) v(xdut.xat1.gate) v(xdut.xat1.top) v(xdut.xat1.release) v(xin.xtop_sample.gate) v(xin.xtop_sample.top) v(xin.xtop_sample.release) v(xin.xtop_deliver.gate) v(xin.xtop_deliver.top) v(xin.xtop_deliver.release) v(xnext.xtop_sample.gate) v(xnext.xtop_sample.top) v(xnext.xtop_sample.release) v(xnext.xtop_deliver.gate) v(xnext.xtop_deliver.top) v(xnext.xtop_deliver.release) v(xnag.d1) v(xnag.s1) v(xnag.h1) v(xnag.xce.top_fixed) v(xnag.xce.bottom_fixed) v(xdut.d2) v(xdut.h2) v(xdut.at) v(xdut.ab) v(s2) v(cct) v(ccb) v(xin.top) v(xin.bottom) v(xnext.top) v(xnext.bottom)
tran 0.5n 3202n 3182n
let last = length(time) - 1
let level = v(xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xnag.xs1.top)[last]
alter vk1 dc = $&level
let level = v(xnag.xs1.release)[last]
alter vk2 dc = $&level
let level = v(xnag.xd1.gate)[last]
alter vk3 dc = $&level
let level = v(xnag.xd1.top)[last]
alter vk4 dc = $&level
let level = v(xnag.xd1.release)[last]
alter vk5 dc = $&level
let level = v(xnag.xh1n.gate)[last]
alter vk6 dc = $&level
let level = v(xnag.xh1n.top)[last]
alter vk7 dc = $&level
let level = v(xnag.xh1n.release)[last]
alter vk8 dc = $&level
let level = v(xnag.xh1r.gate)[last]
alter vk9 dc = $&level
let level = v(xnag.xh1r.top)[last]
alter vk10 dc = $&level
let level = v(xnag.xh1r.release)[last]
alter vk11 dc = $&level
let level = v(xnag.xccs.gate)[last]
alter vk12 dc = $&level
let level = v(xnag.xccs.top)[last]
alter vk13 dc = $&level
let level = v(xnag.xccs.release)[last]
alter vk14 dc = $&level
let level = v(xnag.xccr.gate)[last]
alter vk15 dc = $&level
let level = v(xnag.xccr.top)[last]
alter vk16 dc = $&level
let level = v(xnag.xccr.release)[last]
alter vk17 dc = $&level
let level = v(xnag.xce.xfixed_top.gate)[last]
alter vk18 dc = $&level
let level = v(xnag.xce.xfixed_top.top)[last]
alter vk19 dc = $&level
let level = v(xnag.xce.xfixed_top.release)[last]
alter vk20 dc = $&level
let level = v(xnag.xce.xfixed_park.gate)[last]
alter vk21 dc = $&level
let level = v(xnag.xce.xfixed_park.top)[last]
alter vk22 dc = $&level
let level = v(xnag.xce.xfixed_park.release)[last]
alter vk23 dc = $&level
let level = v(xdut.xs2.gate)[last]
alter vk24 dc = $&level
let level = v(xdut.xs2.top)[last]
alter vk25 dc = $&level
let level = v(xdut.xs2.release)[last]
alter vk26 dc = $&level
let level = v(xdut.xd2.gate)[last]
alter vk27 dc = $&level
let level = v(xdut.xd2.top)[last]
alter vk28 dc = $&level
let level = v(xdut.xd2.release)[last]
alter vk29 dc = $&level
let level = v(xdut.xh2n.gate)[last]
alter vk30 dc = $&level
let level = v(xdut.xh2n.top)[last]
alter vk31 dc = $&level
let level = v(xdut.xh2n.release)[last]
alter vk32 dc = $&level
let level = v(xdut.xh2r.gate)[last]
alter vk33 dc = $&level
let level = v(xdut.xh2r.top)[last]
alter vk34 dc = $&level
let level = v(xdut.xh2r.release)[last]
alter vk35 dc = $&level
let level = v(xdut.xat2.gate)[last]
alter vk36 dc = $&level
let level = v(xdut.xat2.top)[last]
alter vk37 dc = $&level
let level = v(xdut.xat2.release)[last]
alter vk38 dc = $&level
let level = v(xdut.xat1.gate)[last]
alter vk39 dc = $&level
let level = v(xdut.xat1.top)[last]
alter vk40 dc = $&level
let level = v(xdut.xat1.release)[last]
alter vk41 dc = $&level
let level = v(xin.xtop_sample.gate)[last]
alter vk42 dc = $&level
let level = v(xin.xtop_sample.top)[last]
alter vk43 dc = $&level
let level = v(xin.xtop_sample.release)[last]
alter vk44 dc = $&level
let level = v(xin.xtop_deliver.gate)[last]
alter vk45 dc = $&level
let level = v(xin.xtop_deliver.top)[last]
alter vk46 dc = $&level
let level = v(xin.xtop_deliver.release)[last]
alter vk47 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk48 dc = $&level
let level = v(xnext.xtop_sample.top)[last]
alter vk49 dc = $&level
let level = v(xnext.xtop_sample.release)[last]
alter vk50 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk51 dc = $&level
let level = v(xnext.xtop_deliver.top)[last]
alter vk52 dc = $&level
let level = v(xnext.xtop_deliver.release)[last]
alter vk53 dc = $&level
let level = v(xnag.d1)[last]
alter vk54 dc = $&level
let level = v(xnag.s1)[last]
alter vk55 dc = $&level
let level = v(xnag.h1)[last]
alter vk56 dc = $&level
let level = v(xnag.xce.top_fixed)[last]
alter vk57 dc = $&level
let level = v(xnag.xce.bottom_fixed)[last]
alter vk58 dc = $&level
let level = v(xdut.d2)[last]
alter vk59 dc = $&level
let level = v(xdut.h2)[last]
alter vk60 dc = $&level
let level = v(xdut.at)[last]
alter vk61 dc = $&level
let level = v(xdut.ab)[last]
alter vk62 dc = $&level
let level = v(s2)[last]
alter vk63 dc = $&level
let level = v(cct)[last]
alter vk64 dc = $&level
let level = v(ccb)[last]
alter vk65 dc = $&level
let level = v(xin.top)[last]
alter vk66 dc = $&level
let level = v(xin.bottom)[last]
alter vk67 dc = $&level
let level = v(xnext.top)[last]
alter vk68 dc = $&level
let level = v(xnext.bottom)[last]
alter vk69 dc = $&level
op
wrdata loop_p2_reset_op.txt v(v1) v(a2) v(vcm) v(vcmi) v(p1) v(p2) v(rst_late)
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_reset_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_reset_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

echo "loop_configurations = 4"
rusage
.endc
.end
