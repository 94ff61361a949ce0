# Headroom of the small leaves

## 1. Design

The test bus, the input branch, the CE trim array and the clock generator hold few analog devices.
The test bus has two devices meant to be saturated (the follower M2 and the sink M4) and an enable
M3 that ends up saturated too, because its gate is at vdd and it carries the sink current, so it
acts as a cascode of M4. Every other device of these leaves is a switch or a logic gate, and its
margin is the on-state overdrive Vgs - Vt at the node level that it passes. The NMOS-only `sw` is
the tightest, because its threshold grows with body effect as the passed level rises.

Each figure below comes from one DC operating-point run per corner of a small testbench, on the
schematic with the levels block biasing the leaf (`signoff sim signoff/tresq.toml BENCH --corner X
--samples 0`). Clock phases and control pins are held static in each state, and every deck prints
|Vgs|, |Vth|, |Vds|, Vdsat and |Id| of each device on a `device` line of its log. No figure here
comes from an extracted layout or from the model.

| bench | deck | states |
|---|---|---|
| headroom_testbus | benches/headroom_testbus.sp | bus on V2, ring low, V2 at 0.45 and 0.51 V |
| headroom_inbranch | benches/headroom_inbranch.sp | phase 2 sampling vin at 0.65 V, holding vcm, injecting vss, then phase 1 |
| headroom_ce_trim | benches/headroom_ce_trim.sp | phase 2 with V2 at 0.65 V, code 31 and code 0 |
| headroom_clkgen | benches/headroom_clkgen.sp | clk held high, clk held low |

A bootstrapped switch (`swb`) is not bootstrapped in a DC operating point, because its boot
capacitor carries no DC charge. Its margin is therefore the gate-source voltage while on from the
`sw_ron` testbench (1.696, 1.536, 1.533 and 1.849 V at tt, ss_cold, ss_hot and ff_hot, from the
switch tables) less the threshold of its main device read here at the passed level.

## 2. Node levels

The DC levels of the analog nodes are given in the following table in volts. The summing-node plates
(inbranch `top`, ce_trim `top_fixed`) float in a DC operating point, so they sit within 20 mV of
vcmi by leakage and are shown for reference only.

| node | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| testbus gate (ring low) | 1.800 | 1.620 | 1.620 | 1.980 |
| testbus tbus | 1.084 | 0.854 | 0.915 | 1.306 |
| testbus sink (M3 source) | 0.923 | 0.692 | 0.756 | 1.148 |
| vcmi from levels | 0.947 | 0.972 | 0.908 | 0.933 |
| inbranch top | 0.947 | 0.954 | 0.908 | 0.933 |
| ce_trim top_fixed | 0.947 | 0.954 | 0.908 | 0.933 |

The follower carries 62.6, 60.4, 60.4 and 64.5 uA at tt, ss_cold, ss_hot and ff_hot.

## 3. Margins

### 3.1 testbus

The margins of the test bus are given in the following table in mV, with the ring at rest. For M2,
M3 and M4 the margin is Vds - Vdsat, for M1 and the mux switch it is the on-state Vgs - Vt (the mux
at V2 = 0.51 V, the top of a 60 mV ring). A 60 mV ring moves tbus and the gate together, so it takes
up to 60 mV off M2 (ring up) and off M3 and M4 (ring down).

| device | role | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|
| M2 | follower, saturated | 608 | 682 | 578 | 546 |
| M3 | enable, saturated as a cascode | 78 | 90 | 56 | 65 |
| M4 | sink, saturated | 812 | 603 | 628 | 1018 |
| M1 | gate hold, passes vdd | 880 | 576 | 772 | 1176 |
| x6 M1 | V2 mux switch, passes 0.51 V | 496 | 241 | 339 | 739 |

M3 keeps 50 mV or more at rest at every corner but reaches triode on the low peaks of a 60 mV ring
at ss_hot and ff_hot. The sink current is still set by M4, which keeps more than 480 mV, and the
`testbus` testbench measures the gain flatness over that ring at every corner (0.017 to 0.049 %).

### 3.2 inbranch

The on-state margins of the input-branch switches are given in the following table in mV. The
threshold of the `swb` main device at the passed level is given in volts in parentheses.

| switch | passes | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|
| xbottom_vin (sw) | vin at 0.65 V | 338 | 82 | 179 | 582 |
| xbottom_vcm (sw) | vcm | 564 | 310 | 409 | 807 |
| xbottom_rest (sw) | vcm | 564 | 310 | 409 | 807 |
| xbottom_vss (sw) | vss | 1092 | 840 | 945 | 1330 |
| xtop_sample, xtop_deliver (swb) | vcmi | 844 (0.852) | 603 (0.933) | 697 (0.836) | 1073 (0.776) |

The least margin of the select logic is 637 mV at ss_cold (XMPCi).

### 3.3 ce_trim

The on-state margins of the trim-array switches are given in the following table in mV, with the
same convention. Every bit has the same devices, so bit 0 stands for all five.

| switch | passes | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|
| xfixed_bottom (sw) | V2 at 0.65 V | 338 | 82 | 179 | 582 |
| XMS0, bit joined to V2 | V2 at 0.65 V | 326 | 77 | 165 | 562 |
| XMU0, bit held at vcm | vcm | 550 | 303 | 393 | 784 |
| xfixed_top, xfixed_park (swb) | vcmi | 844 (0.852) | 603 (0.933) | 697 (0.836) | 1073 (0.776) |

The least margin of the bit inverters is 637 mV at ss_cold (XMPT0).

### 3.4 clkgen

Every output of the clock generator sits within 0.07 mV of a rail in both states at every corner, with
p1 and p1d high and p2 and p2d low while clk is high, and the reverse while clk is low. All 92
devices are logic. The least on-state margin is given in the following table.

| corner | least Vgs - Vt (mV) | device |
|---|---:|---|
| tt | 835 | XMP3, XMP4, XMP24, XMP25 (L = 1.35 um non-overlap inverters) |
| ss_cold | 535 | XMP14, XMP15, XMP35, XMP36 (L = 1.05 um delay inverters) |
| ss_hot | 740 | XMP3, XMP4, XMP24, XMP25 |
| ff_hot | 1119 | XMP3, XMP4, XMP24, XMP25 |

## 4. Limits

The NMOS-only switches passing 0.65 V (vcm + 0.2 V) keep only 77 to 82 mV of overdrive at ss_cold,
which matches the 95 ohm of `sw` at that level in the switch tables. Their margin falls quickly
above that level, so the 0.2 V swing about vcm should not be exceeded on any `sw` node. The ring of
the test sequence (60 mV) stays far inside it. The `swb` margins combine two runs (`sw_ron` for the
gate drive, these decks for the threshold), and the clkgen margins are static. Neither covers the
clock edges, which the clkgen testbench covers in the switch tables.
