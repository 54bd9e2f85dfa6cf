# ------------------------------------------------------------------
# larch_core.tcl  larch core layout from the kit's device generators
# ------------------------------------------------------------------
# Built by `make layout` from the project's root, into build/layout/.
# Units: um.
# m1: device straps; m2: buses along the rows; m3: risers between rows;
# m3/m4: Cc and the via stacks of its switches.

# ---- output folder
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.gds *.ext] {file delete $f}
snap internal

# ---- drawing helpers
proc f {v} {return [format %.3f $v]}
proc R {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# via1, m1 to m2, centred
proc V1 {x y} {
    box values [f [expr {$x - 0.13}]]um [f [expr {$y - 0.13}]]um \
        [f [expr {$x + 0.13}]]um [f [expr {$y + 0.13}]]um
    sky130::via1_draw
}
# via2, m2 to m3, centred
proc V2 {x y} {
    box values [f [expr {$x - 0.14}]]um [f [expr {$y - 0.14}]]um \
        [f [expr {$x + 0.14}]]um [f [expr {$y + 0.14}]]um
    sky130::via2_draw
}
# via3, m3 to m4, centred
proc V3 {x y} {
    box values [f [expr {$x - 0.16}]]um [f [expr {$y - 0.16}]]um \
        [f [expr {$x + 0.16}]]um [f [expr {$y + 0.16}]]um
    sky130::via3_draw
}
# via1 and via2 stacked: m1 to m3
proc V12 {x y} {V1 $x $y; V2 $x $y}
# m2 track: horizontal from x1 to x2 at y
proc M2H {x1 x2 y} {R m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.18}]}
# m2 track: vertical at x from y1 to y2
proc M2V {x y1 y2} {R m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.18}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.18}]}
# m3 track: horizontal from x1 to x2 at y
proc M3H {x1 x2 y} {R m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]}
# m3 riser at x from y1 to y2, via2 at both ends
proc M3V {x y1 y2} {
    V2 $x $y1
    V2 $x $y2
    R m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}
# m1 strip: vertical at x from y1 to y2, the generator's strip width
proc M1V {x y1 y2} {R m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]}
# m1 strip: horizontal from x1 to x2 at y
proc M1H {x1 x2 y} {R m1 [expr {min($x1, $x2)}] [expr {$y - 0.115}] [expr {max($x1, $x2)}] [expr {$y + 0.115}]}
# tap strip: diffusion, contact, li, mcon, m1 (horizontal or vertical)
proc TAP {kind x1 y1 x2 y2} {
    if {$kind == "p"} {set sd psd; set sc psc} else {set sd nsd; set sc nsc}
    R $sd $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.12}]; set cy1 [expr {$y1 + 0.12}]
    set cx2 [expr {$x2 - 0.12}]; set cy2 [expr {$y2 - 0.12}]
    R $sc $cx1 $cy1 $cx2 $cy2
    R li [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    R mcon $cx1 $cy1 $cx2 $cy2
    R m1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.06}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.06}]
}
# label on metal; port index when given
proc LBL {name layer x y {port 0}} {
    box values [f [expr {$x - 0.05}]]um [f [expr {$y - 0.05}]]um \
        [f [expr {$x + 0.05}]]um [f [expr {$y + 0.05}]]um
    label $name c $layer
    if {$port > 0} {port make $port}
}

# ---- device sizes (the schematic's, ip/larch_core.spice)
# mirror M3/M4 finger; M6, M6r, M6x unit
set wmir 6.35
set lmir 9.9
set w6 2.0
set l6 2.0
# Mz, Mzr
set wz 12.0
set lz 2.0
set wzr 2.0
# pair finger, VBP unit, clamps Mlx/Mlz
set wp 10.0
set lp 1.0
set wu 10.0
set lu 2.0
set wl 11.0
# replica mirror Mpx/Mpz; vbl copy Mla/Mdl (pfet), Mna/Mnb (nfet)
set wpm 4.0
set lpm 8.0
set wla 2.0
set lla 16.0
set wna 2.0
set lna 8.0
# Cc unit
set wcc 20.0
set lcc 12.26
# gain-8 switches: xbn, xbp (per finger, two fingers), xks
set wbn 4.0
set lbn 0.15
set wbp 4.0
set lbp 1.0
set wks 0.42
set lks 0.15
# inverters: xi1, xi2, xd1, xd2, xdx, xk2; xk1
set wi 0.42
set li 0.5
set lk1 0.35
# vbl's pull-down xdl (nfet), Mdl's supply switch xds (pfet): the
# schematic's, minimum width, l = 0.5 as the en inverter
set wdl 0.42
set ldl 0.5
set wds 0.42
set lds 0.5

# Any Tcl error ends Magic with exit status 1 (Magic itself would go on).
if {[catch {
    # ---- device cells (one generator call each, drawn at the cell's origin)
    proc GEN {cell dev params} {
        load $cell
        box values 0 0 0 0
        sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] {guard 0} $params]
        save $cell
    }
    # VBP unit, gate contact below; contacts on the middle fifth of the
    # width (the kit's least): li and m1 of the drain beside vbp cut to 2 um
    GEN larch_core_pu sky130_fd_pr__pfet_01v8 [list w $wu l $lu nf 1 topc 0 botc 1 diffcov 20 viadrn 20 viasrc 20]
    # clamp Mlx/Mlz, gate contact below; drain m1 on the bottom third
    GEN larch_core_pl sky130_fd_pr__pfet_01v8 [list w $wl l $lu nf 1 topc 0 botc 1 viadrn +30]
    # input pair M1/M2: 16 fingers on shared diffusion; contacts on the
    # middle fifth of the width: li and m1 of x, m and t beside inp, inm cut
    GEN larch_core_pair sky130_fd_pr__pfet_01v8 [list w $wp l $lp nf 16 diffcov 20 viadrn 20 viasrc 20]
    # its end dummy
    GEN larch_core_pd sky130_fd_pr__pfet_01v8 [list w $wp l $lp nf 1]
    # mirror M3/M4: 4 fingers, ABBA
    GEN larch_core_mir sky130_fd_pr__nfet_01v8 [list w $wmir l $lmir nf 4 topc 1 botc 0]
    # its end dummy
    GEN larch_core_md sky130_fd_pr__nfet_01v8 [list w $wmir l $lmir nf 1 topc 1 botc 0]
    # M6 unit, M6r, M6x and their dummies
    GEN larch_core_n6 sky130_fd_pr__nfet_01v8 [list w $w6 l $l6 nf 1 topc 1 botc 0]
    # Mz, one finger at its schematic width
    GEN larch_core_mz sky130_fd_pr__nfet_01v8_lvt [list w $wz l $lz nf 1 topc 1 botc 0]
    # Mzr unit
    GEN larch_core_mzr sky130_fd_pr__nfet_01v8_lvt [list w $wzr l $lz nf 1 topc 1 botc 0]
    # Mpx/Mpz
    GEN larch_core_pm sky130_fd_pr__pfet_01v8 [list w $wpm l $lpm nf 1 topc 1 botc 0]
    # Mla/Mdl
    GEN larch_core_pa sky130_fd_pr__pfet_01v8 [list w $wla l $lla nf 1 topc 1 botc 0]
    # Mna/Mnb
    GEN larch_core_na sky130_fd_pr__nfet_01v8 [list w $wna l $lna nf 1 topc 1 botc 0]
    # Cc unit; four placed
    GEN larch_core_cc sky130_fd_pr__cap_mim_m3_1 [list w $wcc l $lcc nx 1 ny 1]
    # xbn, xks: gate contact above
    GEN larch_core_bn sky130_fd_pr__nfet_01v8_lvt [list w $wbn l $lbn nf 1 topc 1 botc 0]
    GEN larch_core_ks sky130_fd_pr__nfet_01v8_lvt [list w $wks l $lks nf 1 topc 1 botc 0]
    # xbp: two fingers, cz2 the inner diffusion
    GEN larch_core_bp sky130_fd_pr__pfet_01v8_lvt [list w $wbp l $lbp nf 2 topc 1 botc 0]
    # inverters' devices: nfet and pfet of 0.42/0.5, xk1
    GEN larch_core_ni sky130_fd_pr__nfet_01v8 [list w $wi l $li nf 1 topc 1 botc 0]
    GEN larch_core_pi sky130_fd_pr__pfet_01v8 [list w $wi l $li nf 1 topc 1 botc 0]
    GEN larch_core_k1 sky130_fd_pr__pfet_01v8_lvt [list w $wi l $lk1 nf 1 topc 1 botc 0]
    # xdl: gate contact above; xds: gate contact below, toward enb
    GEN larch_core_dl sky130_fd_pr__nfet_01v8 [list w $wdl l $ldl nf 1 topc 1 botc 0]
    GEN larch_core_ds sky130_fd_pr__pfet_01v8 [list w $wds l $lds nf 1 topc 0 botc 1]

    # ---- top cell
    load larch_core
    proc PLACE {cell x y {orient ""}} {
        box values 0 0 0 0
        if {$orient == ""} {
            getcell $cell child 0 0 parent [f $x]um [f $y]um
        } else {
            getcell $cell $orient child 0 0 parent [f $x]um [f $y]um
        }
    }

    # generator geometry: S/D strip (m1, 0.23 wide) centred L/2 + 0.145 from
    # the gate's centre, drain left; with one gate contact the diffusion's
    # centre sits 0.155 off the cell's origin, away from the contact (pfet:
    # 0.18); the contact's centre is W/2 + 0.12 from the origin (pfet 0.14)

    # ---- floorplan
    # row 1: mirror, then M6's two rows sharing their gate contacts (x bus)
    set y1b 1.2
    set pitchmir [expr {$lmir + 0.29}]
    set xdr 40.91
    set xmir [expr {$xdr - 26.035}]
    set xdl [expr {$xmir - 26.035}]
    set ymir [expr {$y1b + $wmir / 2}]
    set pmir [expr {$ymir + $wmir / 2 + 0.135}]
    set rtop [expr {$ymir + $wmir / 2 - 0.155}]
    # M6 rows: 20 slots each, D M6 x8 M6r M6x M6 x8 D; row B flipped onto row A
    set xs0 48.44
    set pitch 2.85
    set n6 19
    set k6r 9
    set k6x 10
    set y6 2.2
    set p6 [expr {$y6 + $w6 / 2 + 0.12}]
    set y6b [expr {$p6 + $w6 / 2 + 0.12}]
    set a6t [expr {$y6 + $w6 / 2 - 0.155}]
    set b6b [expr {$y6b - $w6 / 2 + 0.155}]
    set b6t [expr {$y6b + $w6 / 2 + 0.155}]
    set ystrap 6.19
    # Mz bottom-aligned with row A, Mzr on row A
    set xz 106.17
    set yz [expr {$a6t - $w6 + $wz / 2 + 0.155}]
    set pz [expr {$yz + $wz / 2 + 0.12}]
    set xzr 109.75
    # row 2: pair centre and diffusion bottom, clear of the mirror's gate strap
    set xp 36.0
    set y2b 9.8
    set y2 [expr {$y2b + $wp / 2}]
    set pitchp [expr {$lp + 0.29}]
    set pattern {A B B A A B B A A B B A A B B A}
    # row 3: 26 slots, D M5 x5 M7 x17 Mlx Mlz D
    set n3 25
    set x30 38.45
    set y3b 25.0
    set y3 [expr {$y3b + $wu / 2}]
    set yl [expr {$y3 - ($wl - $wu) / 2}]
    # rails: vdd on top of row 3
    set yvdd 35.5
    # bias block between row 1 and row 3, right of the pair (n-well on vdd)
    set xpx 82.0
    set xpz 92.0
    set ypm 16.0
    set ppm [expr {$ypm + $wpm / 2 + 0.14}]
    set xla 63.0
    set xmdl 81.0
    set yla 20.0
    set pla [expr {$yla + $wla / 2 + 0.14}]
    set xna 61.0
    set xnb 70.2
    set yna 8.3
    set pna [expr {$yna + $wna / 2 + 0.12}]
    # tracks
    set yx $p6
    set yout1 $y6
    set yout2 [expr {$y6b + 0.16}]
    set yr6 0.85
    set yxp [expr {$y2 + 0.7}]
    set ytp $y2
    set ymp [expr {$y2 - 0.7}]
    set yinp [expr {$y2b + 10 + 0.32}]
    set yinm [expr {$y2b - 0.32}]
    set yvbp [expr {$y3b - 0.32}]
    set yd3 [expr {$y3 + 0.18}]
    set yvbl [expr {$yla + $wla / 2 + 0.14}]
    set ycz [expr {$pz - 1.12}]
    set yvz [expr {$ypm - 1.6}]
    set yqx 15.0
    set yqz 16.5
    # risers
    set xmr 30.0
    set xxr 44.0
    set xtr 48.5
    set xvz 108.05
    set xvzu 113.0
    set xsp 115.7
    set xnx [expr {$xs0 + $k6x * $pitch - 1.145}]
    set xnqx [expr {$x30 + 23 * $pitch - 1.145}]
    set xnqz [expr {$x30 + 24 * $pitch - 1.145}]
    set xvd 72.0
    set xvd2 98.905
    set xna2 54.0
    # Cc: left column (out; units flipped, bottom-plate contacts to the left),
    # right column (cz2), a 12 um gap between their MIM edges for the
    # switches; unit centres, rows 14 um apart
    set xccl 126.43
    set gap 12.0
    set xg [expr {$xccl + 10.73 + $gap / 2}]
    set xccr [expr {$xg + $gap / 2 + 10.73}]
    set ycc1 7.6
    set ycc2 21.6
    # switches in the gap's top: xbn, xks, xbp; inverters above Cc
    set ysw 25.0
    set xbn [expr {$xg - 3.0}]
    set xks [expr {$xg + 1.06}]
    set xbp [expr {$xg + 3.6}]
    set yks 26.355
    set yswl 23.4
    set yswh 26.2
    set yczb 24.8
    set yrow 30.4
    set xi2 [expr {$xg - 4.0}]
    set xi1 [expr {$xg - 2.0}]
    set xk1 [expr {$xg + 0.2}]
    set xk2 [expr {$xg + 2.0}]
    set ydr [expr {$yrow - 0.55}]
    set xtapg [expr {$xg - 5.155}]

    # ---- rails
    # vss: p tap along the bottom, to the gap's tap column
    TAP p [expr {$xdl - 5.24}] 0.02 [expr {$xtapg + 0.205}] 0.43
    R m1 [expr {$xdl - 5.24}] 0.0 [expr {$xtapg + 0.205}] 0.45
    # vdd: n tap along the top of row 3, in its n-well, on over Cc
    set xvr [expr {$xg + 6.0}]
    TAP n 37.0 [expr {$yvdd + 0.14}] $xvr [expr {$yvdd + 0.55}]
    R m1 37.0 $yvdd $xvr [expr {$yvdd + 0.7}]
    R nwell 36.8 [expr {$y3b - 0.7}] 111.5 [expr {$yvdd + 0.95}]
    R nwell 111.5 [expr {$yvdd - 0.5}] [expr {$xvr + 0.2}] [expr {$yvdd + 0.95}]

    # ---- row 1: mirror M3/M4 (ABBA: R0, R4 m; R2 x; R1, R3 vss)
    PLACE larch_core_md $xdl $ymir
    PLACE larch_core_mir $xmir $ymir
    PLACE larch_core_md $xdr $ymir
    for {set r 0} {$r <= 4} {incr r} {
        set xr [expr {$xmir + ($r - 2) * $pitchmir}]
        switch $r {
            0 {R m1 [expr {$xr - 0.115}] [expr {$rtop - 0.2}] [expr {$xr + 0.3}] [expr {$pmir + 0.115}]}
            4 {R m1 [expr {$xr - 0.3}] [expr {$rtop - 0.2}] [expr {$xr + 0.115}] [expr {$pmir + 0.115}]}
            1 - 3 {R m1 [expr {$xr - 0.115}] 0.2 [expr {$xr + 0.115}] $y1b}
            2 {V1 $xr $yx}
        }
    }
    # gate strap: all four gates and the M3 drains on m
    R m1 [expr {$xmir - 2 * $pitchmir - 0.115}] [expr {$pmir - 0.115}] \
        [expr {$xmir + 2 * $pitchmir + 0.115}] [expr {$pmir + 0.115}]
    # dummies: gate and both strips to vss
    foreach xdm [list $xdl $xdr] {
        R m1 [expr {$xdm - 5.21}] [expr {$rtop - 0.3}] [expr {$xdm + 5.21}] [expr {$pmir + 0.115}]
        foreach s {-1 1} {
            set xs [expr {$xdm + $s * 5.095}]
            R m1 [expr {$xs - 0.115}] 0.2 [expr {$xs + 0.115}] $y1b
        }
    }

    # ---- row 1: M6 in two rows; row B (flipped) shares row A's gate contacts
    # row A: D M6 x8 M6r1 M6x1 M6 x8 D; row B: D M6 x8 M6r2 M6x2 M6 x8 D
    # vss: row A's sources to the rail, row B's to a p-tap strap above it
    TAP p [expr {$xs0 - 1.41}] [expr {$ystrap - 0.21}] [expr {$xs0 + $n6 * $pitch + 1.41}] [expr {$ystrap + 0.21}]
    for {set k 0} {$k <= $n6} {incr k} {
        set xs [expr {$xs0 + $k * $pitch}]
        PLACE larch_core_n6 $xs $y6
        PLACE larch_core_n6 $xs $y6b v
        set xdn [expr {$xs - 1.145}]
        set xsrc [expr {$xs + 1.145}]
        # sources: row A to the rail, row B to the strap
        R m1 [expr {$xsrc - 0.115}] 0.2 [expr {$xsrc + 0.115}] $y1b
        R m1 [expr {$xsrc - 0.115}] [expr {$b6t - 0.2}] [expr {$xsrc + 0.115}] $ystrap
        if {$k == 0 || $k == $n6} {
            # dummies: gate, drains and sources on vss
            R m1 [expr {$xs - 1.26}] [expr {$a6t - 0.3}] [expr {$xs + 1.26}] [expr {$b6b + 0.3}]
            R m1 [expr {$xdn - 0.115}] 0.2 [expr {$xdn + 0.115}] $y1b
            R m1 [expr {$xdn - 0.115}] [expr {$b6t - 0.2}] [expr {$xdn + 0.115}] $ystrap
        } elseif {$k == $k6r} {
            # M6r1, M6r2: diodes on r6; row A's drain down to the r6 track
            R m1 [expr {$xs - 1.26}] [expr {$a6t - 0.3}] [expr {$xs + 0.5}] [expr {$b6b + 0.3}]
            R m1 [expr {$xdn - 0.115}] [expr {$yr6 - 0.13}] [expr {$xdn + 0.115}] $y1b
            V1 $xdn $yr6
        } elseif {$k == $k6x} {
            # M6x1, M6x2: gate on x, drains on nx (via stacks to the nx riser)
            V1 $xs $p6
            V12 $xdn [expr {$y6 - 0.75}]
            V12 $xdn [expr {$y6b + 0.81}]
        } else {
            # M6: gate on x, drains on out
            V1 $xs $p6
            V1 $xdn $yout1
            V1 $xdn $yout2
        }
    }

    # ---- row 1: Mz (x, vz, cz), Mzr (diode vz, source r6)
    PLACE larch_core_mz $xz $yz
    V1 [expr {$xz - 1.145}] $yx
    V1 [expr {$xz + 1.145}] $ycz
    V1 $xz $pz
    PLACE larch_core_mzr $xzr $y6
    R m1 [expr {$xzr - 1.26}] [expr {$a6t - 0.3}] [expr {$xzr + 0.5}] [expr {$p6 + 0.115}]
    V1 $xzr $p6
    set xzrs [expr {$xzr + 1.145}]
    R m1 [expr {$xzrs - 0.115}] [expr {$yr6 - 0.13}] [expr {$xzrs + 0.115}] $y1b
    V1 $xzrs $yr6

    # ---- disable: xd1, xd2 (en inverter), xdx (x to vss), left of Mz
    # above row B's strap (vss); xdx's drain 0.8 um of m1 onto Mz's drain
    # strip, so x gains no wire near out or Cc; vdd from the rail on one m3
    # riser over VBP gates
    set xdx 103.6
    set xd2 [expr {$xdx - 1.7}]
    set xd1 [expr {$xd2 - 1.8}]
    set xdt $xvd2
    set yde 8.6
    set yds [expr {$yde - 0.155}]
    PLACE larch_core_ni $xdx $yde
    PLACE larch_core_ni $xd2 $yde
    PLACE larch_core_pi $xd1 [expr {$yde + 0.025}]
    # xd1's n-well and its n tap on vdd
    R nwell [expr {$xdt - 0.45}] [expr {$yde - 0.7}] [expr {$xd1 + 0.72}] [expr {$yde + 0.6}]
    TAP n [expr {$xdt - 0.205}] [expr {$yds - 0.3}] [expr {$xdt + 0.205}] [expr {$yds + 0.3}]
    # vdd: tap to xd1's source strip, m1 up to a via stack, m3 to the rail
    R m1 [expr {$xdt - 0.145}] [expr {$yds - 0.115}] [expr {$xd1 - 0.28}] [expr {$yds + 0.115}]
    R m1 [expr {$xdt - 0.145}] $yds [expr {$xdt + 0.145}] [expr {$yde + 1.4}]
    set yvd [expr {$yde + 1.25}]
    V1 $xdt $yvd
    M3V $xdt $yvd [expr {$yvdd + 0.35}]
    V1 $xdt [expr {$yvdd + 0.35}]
    # en: gates of xd1 and xd2 (contacts above the row)
    R m1 [expr {$xd1 - 0.23}] [expr {$yde + 0.215}] [expr {$xd2 + 0.23}] [expr {$yde + 0.49}]
    # enb: drains of xd1 and xd2 joined on m1, m2 over to xdx's gate
    R m1 [expr {$xd1 + 0.28}] [expr {$yds - 0.115}] [expr {$xd2 - 0.28}] [expr {$yds + 0.115}]
    set xeb [expr {($xd1 + $xd2) / 2}]
    set yeb [expr {$yde + 0.95}]
    V1 $xeb $yds
    R m2 [expr {$xeb - 0.13}] [expr {$yds - 0.18}] [expr {$xeb + 0.13}] [expr {$yeb + 0.15}]
    R m2 [expr {$xeb - 0.13}] [expr {$yeb - 0.15}] [expr {$xdx + 0.13}] [expr {$yeb + 0.15}]
    R m1 [expr {$xdx - 0.14}] [expr {$yde + 0.215}] [expr {$xdx + 0.14}] [expr {$yeb + 0.13}]
    V1 $xdx $yeb
    # vss: sources of xd2 and xdx down to row B's strap
    R m1 [expr {$xd2 + 0.28}] [expr {$yds - 0.3}] [expr {$xdx - 0.28}] [expr {$yds + 0.115}]
    R m1 [expr {$xd2 + 0.6}] $ystrap [expr {$xdx - 0.6}] $yds
    # x: xdx's drain to Mz's drain strip
    R m1 [expr {$xdx + 0.28}] [expr {$yds - 0.115}] [expr {$xz - 1.03}] [expr {$yds + 0.115}]

    # ---- row 1 buses (m2)
    # x: mirror R2 to Mz drain, over the shared gate contacts
    M2H $xmir [expr {$xz - 1.145}] $yx
    # out: M6 drains of both rows to the out spine
    M2H [expr {$xs0 + $pitch - 1.145}] $xsp $yout1
    M2H [expr {$xs0 + $pitch - 1.145}] $xsp $yout2
    # r6: M6r1's drain to Mzr's source
    M2H [expr {$xs0 + $k6r * $pitch - 1.145}] $xzrs $yr6

    # ---- row 2: input pair in the t well
    PLACE larch_core_pair $xp $y2
    set xpd1 [expr {$xp - 11.525}]
    set xpd2 [expr {$xp + 11.525}]
    PLACE larch_core_pd $xpd1 $y2
    PLACE larch_core_pd $xpd2 $y2
    R nwell [expr {$xp - 13.5}] [expr {$y2b - 0.8}] [expr {$xp + 13.5}] [expr {$y2b + 11.1}]
    # n taps on t, both sides
    foreach s {-1 1} {
        set xt [expr {$xp + $s * 12.92}]
        TAP n [expr {$xt - 0.205}] [expr {$y2b + 0.2}] [expr {$xt + 0.205}] [expr {$y2b + 9.8}]
        V1 $xt $ytp
    }
    # regions: even drains (x at r = 0, 4, 8, 12, 16; m at 2, 6, 10, 14), odd sources on t
    for {set r 0} {$r <= 16} {incr r} {
        set xr [expr {$xp + ($r - 8) * $pitchp}]
        if {$r % 2 == 1} {
            V1 $xr $ytp
        } elseif {$r % 4 == 0} {
            V1 $xr $yxp
        } else {
            V1 $xr $ymp
        }
    }
    # gates: A (M1) up to inp, B (M2) down to inm
    for {set g 0} {$g < 16} {incr g} {
        set xgt [expr {$xp + ($g - 7.5) * $pitchp}]
        if {[lindex $pattern $g] == "A"} {
            V1 $xgt $yinp
        } else {
            V1 $xgt $yinm
        }
    }
    # dummies on t
    foreach xdm [list $xpd1 $xpd2] {
        R m1 [expr {$xdm - 0.76}] [expr {$y2b + 9.7}] [expr {$xdm + 0.76}] [expr {$yinp + 0.115}]
        V1 [expr {$xdm - 0.645}] $ytp
        V1 [expr {$xdm + 0.645}] $ytp
    }
    # row 2 buses
    M2H [expr {$xp - 8 * $pitchp}] [expr {$xp + 8 * $pitchp}] $yxp
    M2H [expr {$xp - 6 * $pitchp}] [expr {$xp + 6 * $pitchp}] $ymp
    M2H [expr {$xp - 12.92}] [expr {$xp + 12.92}] $ytp
    M2H [expr {$xp - 7.5 * $pitchp}] [expr {$xp + 7.5 * $pitchp}] $yinp
    M2H [expr {$xp - 6.5 * $pitchp}] [expr {$xp + 6.5 * $pitchp}] $yinm

    # ---- row 3: VBP units, then the clamps Mlx and Mlz (top-aligned)
    for {set k 0} {$k <= $n3} {incr k} {
        set x3 [expr {$x30 + $k * $pitch}]
        set xdn [expr {$x3 - 1.145}]
        set xsrc [expr {$x3 + 1.145}]
        # source strip to the vdd rail
        R m1 [expr {$xsrc - 0.115}] [expr {$y3 - 0.5}] [expr {$xsrc + 0.115}] [expr {$yvdd + 0.1}]
        if {$k == 23 || $k == 24} {
            # Mlx, Mlz: gate on vbl, drain (nqx, nqz) down to the bias block
            PLACE larch_core_pl $x3 $yl
            V12 $xdn $y3b
            continue
        }
        PLACE larch_core_pu $x3 $y3
        if {$k == 0 || $k == $n3} {
            # dummy
            R m1 [expr {$x3 - 1.26}] [expr {$yvbp - 0.115}] [expr {$x3 + 1.26}] [expr {$y3b + 0.3}]
            R m1 [expr {$xsrc - 0.115}] [expr {$y3b + 0.2}] [expr {$xsrc + 0.115}] [expr {$y3 + 0.5}]
            R m1 [expr {$xdn - 0.115}] [expr {$y3 - 0.5}] [expr {$xdn + 0.115}] [expr {$yvdd + 0.1}]
            continue
        }
        # m1 on vdd over the gate, joined to the source strip: shields vbp
        # from the drain bus crossing above
        R m1 [expr {$x3 - 0.82}] [expr {$y3b + 0.25}] [expr {$x3 + 1.26}] [expr {$yvdd + 0.1}]
        # M5 (drain on t) and M7 (drain on out)
        V1 $x3 $yvbp
        V1 $xdn $yd3
    }
    # row 3 buses
    M2H [expr {$x30 + $pitch}] [expr {$x30 + 22 * $pitch}] $yvbp
    M2H [expr {$x30 + $pitch - 1.145}] [expr {$x30 + 5 * $pitch - 1.145}] $yd3
    M2H [expr {$x30 + 6 * $pitch - 1.145}] $xsp $yd3

    # ---- bias block (n-well on vdd, below row 3): Mpx, Mpz; Mla, Mdl;
    # Mna, Mnb below the well
    R nwell 51.0 [expr {$ypm - 2.7}] [expr {$xz - 1.87}] [expr {$y3b - 0.7}]
    # Mpx (diode on nx) and Mpz (into vz), side by side, sources left
    PLACE larch_core_pm $xpx $ypm
    PLACE larch_core_pm $xpz $ypm
    set hpm [expr {$lpm / 2 + 0.145}]
    # gates: both on nx, joined above; Mpx's drain up to them
    R m1 [expr {$xpx - $lpm / 2 + 0.02}] [expr {$ppm - 0.115}] [expr {$xpz + $lpm / 2 - 0.02}] [expr {$ppm + 0.115}]
    R m1 [expr {$xpx + $hpm - 0.115}] [expr {$ypm + 1.0}] [expr {$xpx + $hpm + 0.115}] [expr {$ppm + 0.115}]
    # nqx, nqz: sources to the clamps' drains
    V1 [expr {$xpx - $hpm}] $yqx
    M2H [expr {$xpx - $hpm}] $xnqx $yqx
    M3V $xnqx $yqx $y3b
    V1 [expr {$xpz - $hpm}] $yqz
    M2H [expr {$xpz - $hpm}] $xnqz $yqz
    M3V $xnqz $yqz $y3b
    # vz: Mpz's drain to Mz's gate, the Mzr riser and the riser to xk1
    V1 [expr {$xpz + $hpm}] $yvz
    M2H [expr {$xpz + $hpm}] $xvzu $yvz
    M2V $xz $pz $yvz
    M3V $xvz $yvz $yx
    M2H $xvz $xzr $yx
    # nx: M6x drains up to the gates of Mpx and Mpz
    set ynx [expr {$ppm}]
    R m3 [expr {$xnx - 0.2}] [expr {$y6 - 0.95}] [expr {$xnx + 0.2}] [expr {$ynx + 0.2}]
    V2 $xnx $ynx
    M2H $xnx [expr {$xpx - $lpm / 2 + 0.5}] $ynx
    V1 [expr {$xpx - $lpm / 2 + 0.5}] $ynx
    # Mla (gate vbp, drain na left, source right), Mdl (diode on vbl, source left)
    PLACE larch_core_pa $xla $yla
    PLACE larch_core_pa $xmdl $yla
    set hla [expr {$lla / 2 + 0.145}]
    set yla0 [expr {$yla - 0.18}]
    # vdd: Mla's source and xds's to a via stack, m3 up to the rail over
    # VBP gates; Mdl's source on sdl, through xds (below)
    set hds [expr {$lds / 2 + 0.145}]
    set xds [expr {$xmdl - $hla - $hds}]
    R m1 [expr {$xla + $hla - 0.115}] [expr {$yla0 - 0.115}] [expr {max($xvd + 0.2, $xds - $hds + 0.115)}] [expr {$yla0 + 0.115}]
    V12 $xvd $yla0
    M3V $xvd $yla0 [expr {$yvdd + 0.35}]
    V1 $xvd [expr {$yvdd + 0.35}]
    # n tap on vdd above Mla, Mdl, Mpx, Mpz (LU.3), on the vdd riser
    set yntb [expr {$pla + 0.66}]
    TAP n [expr {$xla - $hla - 1.0}] [expr {$yntb - 0.205}] [expr {$xnqx - 1.3}] [expr {$yntb + 0.205}]
    V12 $xvd $yntb
    # vbp: Mla's gate up to the vbp bus
    V1 $xla $pla
    M2V $xla $pla $yvbp
    # vbl: Mdl's drain to its gate, the bus to the clamps' gates
    R m1 [expr {$xmdl + $lla / 2 - 0.1}] [expr {$yla0 + 0.5}] [expr {$xmdl + $hla + 0.115}] [expr {$pla + 0.115}]
    V1 [expr {$xmdl - 1.0}] $pla
    M2H [expr {$xnb + $lna / 2 + 0.145}] [expr {$x30 + 24 * $pitch}] $yvbl
    set pl [expr {$yl - $wl / 2 - 0.14}]
    foreach xq [list [expr {$x30 + 23 * $pitch}] [expr {$x30 + 24 * $pitch}]] {
        V1 $xq $pl
        M2V $xq $pl $yvbl
    }
    # Mna (diode on na), Mnb (drain vbl), sources in the middle to the strap
    PLACE larch_core_na $xna $yna
    PLACE larch_core_na $xnb $yna
    set hna [expr {$lna / 2 + 0.145}]
    set yna0 [expr {$yna - 0.155}]
    R m1 [expr {$xna - $lna / 2 + 0.02}] [expr {$pna - 0.115}] [expr {$xnb + $lna / 2 - 0.02}] [expr {$pna + 0.115}]
    R m1 [expr {$xna - $hna - 0.115}] [expr {$yna0 + 0.5}] [expr {$xna - $lna / 2 + 0.1}] [expr {$pna + 0.115}]
    R m1 [expr {$xna + $hna - 0.115}] $ystrap [expr {$xna + $hna + 0.115}] [expr {$yna0 - 0.9}]
    R m1 [expr {$xnb - $hna - 0.115}] $ystrap [expr {$xnb - $hna + 0.115}] [expr {$yna0 - 0.9}]
    # na: Mna's gates over to Mla's drain on an m3 riser left of Mla
    V1 [expr {$xna - $lna / 2 + 1.0}] $pna
    M2H [expr {$xna - $lna / 2 + 1.0}] $xna2 $pna
    M3V $xna2 $pna $yla0
    M2H $xna2 [expr {$xla - $hla}] $yla0
    V1 [expr {$xla - $hla}] $yla0
    # vbl: Mnb's drain up to the bus
    V12 [expr {$xnb + $hna}] $yna0
    M3V [expr {$xnb + $hna}] $yna0 $yvbl

    # ---- disable, in the bias block: xds (Mdl's supply, under Mdl's
    # source), xdl (vbl to vss, right of Mnb); gates on enb, one m2 track
    # from the disable row below the bias block's n-well
    # xds: source strip to the vdd bar, drain strip up Mdl's source strip (sdl)
    set yds0 [expr {$yla0 - $wla / 2 - 0.4 - $wds / 2}]
    set ydso [expr {$yds0 - 0.18}]
    PLACE larch_core_ds $xds $ydso
    R m1 [expr {$xds - $hds - 0.115}] $yds0 [expr {$xds - $hds + 0.115}] $yla0
    R m1 [expr {$xds + $hds - 0.115}] $yds0 [expr {$xds + $hds + 0.115}] $yla0
    set pds [expr {$ydso - $wds / 2 - 0.14}]
    set yvds [expr {$pds - 0.45}]
    R m1 [expr {$xds - 0.14}] [expr {$yvds - 0.13}] [expr {$xds + 0.14}] $pds
    V1 $xds $yvds
    # xdl: drain strip onto Mnb's (vbl), 1.26 um right of it (diffusions
    # 0.97 apart), source strip down to row B's strap
    set hdl [expr {$ldl / 2 + 0.145}]
    set xdlx [expr {$xnb + $hna + 1.26 + $hdl}]
    PLACE larch_core_dl $xdlx $yde
    set ydl0 [expr {$yde - 0.155}]
    R m1 [expr {$xnb + $hna}] [expr {$yna0 - 0.115}] [expr {$xdlx - $hdl}] [expr {$ydl0 + 0.115}]
    R m1 [expr {$xdlx + $hdl - 0.115}] $ystrap [expr {$xdlx + $hdl + 0.115}] $ydl0
    set yvdl [expr {$yde + 0.95}]
    R m1 [expr {$xdlx - 0.14}] [expr {$yde + 0.215}] [expr {$xdlx + 0.14}] [expr {$yvdl + 0.13}]
    V1 $xdlx $yvdl
    # enb: from the disable row's m2 up to the track, over to xdl and xds
    set yenb 10.6
    M2V $xeb $yeb $yenb
    M2H $xds $xeb $yenb
    M2V $xdlx $yvdl $yenb
    M2V $xds $yenb $yvds

    # ---- risers (m3)
    # m: mirror strap to the pair's m track
    V1 $xmr $pmir
    M3V $xmr $pmir $ymp
    # x: x bus to the pair's x track
    M3V $xxr $yx $yxp
    # t: pair sources to the M5 drains, between two row-3 units
    M3V $xtr $ytp $yd3
    # vz: up to the switch row, beside row 3's end
    M3V $xvzu $yvz 29.3
    # out: M6 and M7 drains; the spine runs on the left column's bottom plates
    M3V $xsp $yout1 $yd3
    V2 $xsp $yout2

    # ---- Cc: four units of 20 x 12.26
    # left column xcc1 (lower), xcc2 (upper): bottom plates out
    PLACE larch_core_cc $xccl $ycc1 h
    PLACE larch_core_cc $xccl $ycc2 h
    # right column xcc3 (lower), xcc4 (upper): bottom plates cz2
    PLACE larch_core_cc $xccr $ycc1
    PLACE larch_core_cc $xccr $ycc2
    # bottom plates: m3 across each column's neck
    set yneck [expr {($ycc1 + $ycc2) / 2}]
    R m3 [expr {$xccl - 10.93}] [expr {$yneck - 0.7}] [expr {$xccl + 10.93}] [expr {$yneck + 0.7}]
    R m3 [expr {$xccr - 10.93}] [expr {$yneck - 0.7}] [expr {$xccr + 10.93}] [expr {$yneck + 0.7}]
    # top plates (cz): m4 across each column's neck, and across the gap
    R m4 [expr {$xccl - 8.93}] [expr {$yneck - 1.3}] [expr {$xccl + 10.37}] [expr {$yneck + 1.3}]
    R m4 [expr {$xccr - 10.37}] [expr {$yneck - 1.3}] [expr {$xccr + 8.93}] [expr {$yneck + 1.3}]
    R m4 [expr {$xccl + 9.5}] [expr {$yczb - 0.5}] [expr {$xccr - 9.5}] [expr {$yczb + 0.5}]

    # ---- cz: Mz source to the left top plates
    # via stack left of the out spine: 0.5 um from its wide met3 (met3.3d),
    # 2.16 um from the MIM (capm.11); m4 through the neck between the left
    # column's bottom-plate contacts
    set xczv 114.75
    M2H [expr {$xz + 1.145}] $xczv $ycz
    V2 $xczv $ycz
    R m3 [expr {$xczv - 0.25}] [expr {$ycz - 0.25}] [expr {$xczv + 0.25}] [expr {$ycz + 0.25}]
    V3 $xczv $ycz
    R m4 [expr {$xczv - 0.25}] [expr {$ycz - 0.25}] [expr {$xczv + 0.25}] [expr {$yneck + 0.4}]
    R m4 [expr {$xczv - 0.25}] [expr {$yneck - 0.4}] [expr {$xccl - 8.5}] [expr {$yneck + 0.4}]

    # ---- gap: xbn (out | cz2), xks (cz | cz2), xbp (out | cz2 | out)
    # out on m2 at yswl to a via stack into the left bottom plates, cz2 on
    # m2 at yswh into the right ones; cz by a via stack to the m4 bridge
    PLACE larch_core_bn $xbn $ysw
    PLACE larch_core_ks $xks $yks
    PLACE larch_core_bp $xbp $ysw
    set xol [expr {$xg - 4.3}]
    set xcr [expr {$xg + 5.3}]
    foreach xo [list [expr {$xbn - 0.22}] [expr {$xbp - 1.29}] [expr {$xbp + 1.29}]] {V1 $xo $yswl}
    M2H $xol [expr {$xbp + 1.29}] $yswl
    V2 $xol $yswl
    R m3 [expr {$xccl + 10.5}] [expr {$yswl - 0.35}] [expr {$xol + 0.2}] [expr {$yswl + 0.35}]
    foreach xo [list [expr {$xbn + 0.22}] [expr {$xks + 0.22}] $xbp] {V1 $xo $yswh}
    M2H [expr {$xbn + 0.22}] $xcr $yswh
    V2 $xcr $yswh
    R m3 [expr {$xcr - 0.2}] [expr {$yswh - 0.35}] [expr {$xccr - 10.5}] [expr {$yswh + 0.35}]
    set xkc [expr {$xks - 0.22}]
    R m1 [expr {$xkc - 0.115}] [expr {$yczb - 0.2}] [expr {$xkc + 0.115}] [expr {$yks - 0.2}]
    V12 $xkc $yczb
    R m3 [expr {$xkc - 0.25}] [expr {$yczb - 0.25}] [expr {$xkc + 0.25}] [expr {$yczb + 0.25}]
    V3 $xkc $yczb
    # vss: p tap column in the gap, from the rail up to the inverters
    TAP p [expr {$xtapg - 0.205}] 0.02 [expr {$xtapg + 0.205}] [expr {$ydr + 0.1}]

    # ---- inverters above Cc: xi2, xi1 (g8 to g8b), xk1, xk2 (g8b to gk,
    # xk1 from vz); drains joined below the row, gate contacts above
    PLACE larch_core_ni $xi2 $yrow
    PLACE larch_core_pi $xi1 [expr {$yrow + 0.025}]
    PLACE larch_core_k1 $xk1 [expr {$yrow + 0.025}]
    PLACE larch_core_ni $xk2 $yrow
    set ys [expr {$yrow - 0.155}]
    R nwell [expr {$xi1 - 0.86}] [expr {$yrow - 0.8}] [expr {$xk1 + 0.79}] [expr {$yvdd - 0.4}]
    R nwell [expr {$xbp - 0.66}] [expr {$ysw + 2.0}] [expr {$xbp + 1.615}] [expr {$yvdd - 0.4}]
    # g8b: drains of xi2 and xi1, down to xbn's gate
    M1H [expr {$xi2 + 0.28}] [expr {$xi1 - 0.28}] $ydr
    M1V [expr {$xi2 + 0.395}] $ydr $ys
    M1V [expr {$xi1 - 0.395}] $ydr $ys
    M1V $xbn [expr {$ysw + 2.1}] $ydr
    # gk: drains of xk1 and xk2, down to xks's gate
    M1H [expr {$xk1 + 0.205}] [expr {$xk2 - 0.28}] $ydr
    M1V [expr {$xk1 + 0.32}] $ydr $ys
    M1V [expr {$xk2 - 0.395}] $ydr $ys
    M1V $xks [expr {$yks + 0.3}] $ydr
    # vss: xi2's source to the tap column; xk2's source on m2
    M1H [expr {$xtapg - 0.145}] [expr {$xi2 - 0.28}] $ydr
    M1V [expr {$xi2 - 0.395}] $ydr $ys
    M1V [expr {$xk2 + 0.395}] [expr {$ydr - 1.55}] $ys
    set yvs [expr {$ydr - 1.4}]
    V1 $xtapg $yvs
    V1 [expr {$xk2 + 0.395}] $yvs
    M2H $xtapg [expr {$xk2 + 0.395}] $yvs
    # vdd: xi1's source up to the rail
    M1H [expr {$xi1 + 0.28}] [expr {$xi1 + 1.05}] $ys
    M1V [expr {$xi1 + 0.95}] $ys [expr {$yvdd + 0.1}]
    # g8: gates of xi2 and xi1; over to xbp's gates on m3
    set yg [expr {$yrow + 0.33}]
    M1H [expr {$xi2 - 0.23}] [expr {$xi1 + 0.23}] $yg
    V1 [expr {$xi2 + 0.5}] $yg
    M2V [expr {$xi2 + 0.5}] $yg [expr {$yrow + 0.9}]
    V2 [expr {$xi2 + 0.5}] [expr {$yrow + 0.9}]
    M3H [expr {$xi2 + 0.5}] $xbp [expr {$yrow + 0.9}]
    M3V $xbp [expr {$yrow + 0.9}] [expr {$ysw + 2.14}]
    V1 $xbp [expr {$ysw + 2.14}]
    M1H [expr {$xbp - 1.125}] [expr {$xbp + 1.125}] [expr {$ysw + 2.14}]
    # g8b: gates of xk1 and xk2, from the drains on m2
    M1H [expr {$xk1 - 0.155}] [expr {$xk2 + 0.23}] $yg
    V1 [expr {$xi1 - 0.55}] $ydr
    M2V [expr {$xi1 - 0.55}] $ydr [expr {$ydr - 0.35}]
    M2H [expr {$xi1 - 0.55}] [expr {$xk1 + 0.9}] [expr {$ydr - 0.35}]
    M2V [expr {$xk1 + 0.9}] [expr {$ydr - 0.35}] $yg
    V1 [expr {$xk1 + 0.9}] $yg
    # vz: the riser's m2 over Cc, m3 over the row onto xk1's source
    set yvzt 29.3
    set xvzm [expr {$xg - 5.16}]
    M2H $xvzu $xvzm $yvzt
    V2 $xvzm $yvzt
    M3H $xvzm [expr {$xk1 - 0.32}] $yvzt
    R m3 [expr {$xk1 - 0.52}] $yvzt [expr {$xk1 - 0.12}] [expr {$ys + 0.2}]
    V12 [expr {$xk1 - 0.32}] $ys

    # ---- labels: ports in the schematic's order, then the probed inner nets
    LBL vdd m1 70.0 [expr {$yvdd + 0.35}] 1
    LBL vss m1 50.0 0.225 2
    LBL inp m2 $xp $yinp 3
    LBL inm m2 $xp $yinm 4
    LBL out m3 $xsp 10.0 5
    LBL vbp m2 70.0 $yvbp 6
    LBL g8 m1 [expr {$xi2 + 1.0}] $yg 7
    LBL en m1 [expr {$xd1 + 0.9}] [expr {$yde + 0.35}] 8
    LBL t m2 $xp $ytp
    LBL x m2 60.0 $yx
    LBL cz m2 112.0 $ycz
    LBL cz2 m2 [expr {$xks + 1.5}] $yswh
    LBL vz m3 $xvzu 20.0
    LBL m m2 $xp $ymp
    LBL r6 m2 90.0 $yr6
    LBL enb m2 [expr {($xeb + $xdx) / 2}] $yeb
    LBL sdl m1 [expr {$xds + $hds}] [expr {($yds0 + $yla0) / 2}]
    LBL gk m1 [expr {($xk1 + $xk2) / 2}] $ydr
    LBL vbl m2 90.0 $yvbl
    LBL nx m3 $xnx 10.0

    # ---- write
    select top cell
    writeall force
    gds write larch_core.gds
} err]} {
    puts stderr "larch_core.tcl: $err"
    exit 1
}
quit -noprompt
