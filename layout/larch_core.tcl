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
# m1 to m2 at a via, then m2 track: horizontal bus from x1 to x2 at y
proc M2H {x1 x2 y} {R m2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]}
# m3 riser at x from y1 to y2, via2 at both ends
proc M3V {x y1 y2} {
    V2 $x $y1
    V2 $x $y2
    R m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}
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

# Any Tcl error ends Magic with exit status 1 (Magic itself would go on).
if {[catch {
    # ---- device cells (one generator call each, drawn at the cell's origin)
    proc GEN {cell dev params} {
        load $cell
        box values 0 0 0 0
        sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] {guard 0} $params]
        save $cell
    }
    # VBP unit 10/2, gate contact below only
    GEN larch_core_p10x2 sky130_fd_pr__pfet_01v8 {w 10 l 2 nf 1 topc 0 botc 1}
    # input pair M1/M2: 16 fingers of 10/1 on shared diffusion
    GEN larch_core_pair sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 16}
    # its end dummy
    GEN larch_core_p10x1 sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 1}
    # mirror M3/M4: 4 fingers of 6.35/9.9, ABBA
    GEN larch_core_mir sky130_fd_pr__nfet_01v8 {w 6.35 l 9.9 nf 4 topc 1 botc 0}
    # its end dummy
    GEN larch_core_n6p35x9p9 sky130_fd_pr__nfet_01v8 {w 6.35 l 9.9 nf 1 topc 1 botc 0}
    # M6 unit, M6r and their dummies, 2/2
    GEN larch_core_n2x2 sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 topc 1 botc 0}
    # Mz 12.9/2, one finger at its schematic width
    GEN larch_core_mz sky130_fd_pr__nfet_01v8_lvt {w 12.9 l 2 nf 1 topc 1 botc 0}
    # Mzr unit 2/2
    GEN larch_core_mzr sky130_fd_pr__nfet_01v8_lvt {w 2 l 2 nf 1 topc 1 botc 0}
    # Cc unit 20 x 12.26, 0.5 pF; four placed
    GEN larch_core_cc sky130_fd_pr__cap_mim_m3_1 {w 20 l 12.26 nx 1 ny 1}
    # series switch xsw 10/0.5, one finger, gate contact above
    GEN larch_core_sw sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 1 topc 1 botc 0}
    # xi2, xtn: 0.42/0.5, gate contact above
    GEN larch_core_n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0}
    # xi1: 0.42/0.5, gate contact above
    GEN larch_core_p042t sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0}
    # xtp: 0.42/0.5, gate contact below
    GEN larch_core_p042b sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 topc 0 botc 1}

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
    # the gate's centre; with one gate contact the diffusion sits 0.155 off the
    # cell's origin, away from the contact (pfet 0.42: 0.18)

    # ---- floorplan
    # row 1: diffusion bottom, vss rail below
    set y1b 1.2
    # mirror block: dummy, 4 fingers, dummy; right end at x = 46.15
    set wmir 6.35
    set pitchmir 10.19
    set xdr 40.91
    set xmir [expr {$xdr - 26.035}]
    set xdl [expr {$xmir - 26.035}]
    set ymir [expr {$y1b + $wmir / 2}]
    set pmir [expr {$ymir + $wmir / 2 + 0.135}]
    set rtop [expr {$ymir + $wmir / 2 - 0.155}]
    # M6 row: 20 slots, D M6 x8 M6r x2 M6 x8 D
    set xs0 48.44
    set pitch 2.85
    set y6 [expr {$y1b + 1.0}]
    set p6 [expr {$y1b + 2.0 + 0.275}]
    set m6r 9
    set n6 19
    # Mz, Mzr x2
    set xz 106.17
    set yz [expr {$y1b + 6.45}]
    set pz [expr {$y1b + 12.9 + 0.275}]
    set xzr 109.75
    set xzr2 [expr {$xzr + $pitch}]
    # row 2: pair centre and diffusion bottom, clear of the mirror's gate strap
    set xp 36.0
    set y2b 9.8
    set y2 [expr {$y2b + 5.0}]
    set pitchp 1.29
    set pattern {A B B A A B B A A B B A A B B A}
    # row 3: 26 slots, D M5 x5 M7 x17 Miz x2 D
    set n3 25
    set x30 38.45
    set y3b 23.0
    set y3 [expr {$y3b + 5.0}]
    # rails: vdd on top of row 3
    set yvdd 33.5
    # tracks
    set yx [expr {$y1b + 2.0 + 0.275}]
    set yout1 $y6
    set yr6 0.85
    set yxp [expr {$y2b + 7.5}]
    set ytp [expr {$y2b + 5.0}]
    set ymp [expr {$y2b + 2.5}]
    set yinp [expr {$y2b + 10 + 0.32}]
    set yinm [expr {$y2b - 0.32}]
    set yvbp [expr {$y3b - 0.32}]
    set yd3 [expr {$y3b + 3.0}]
    set yvz3 [expr {$y3b + 6.0}]
    set ycz 13.6
    # risers
    set xmr 30.0
    set xxr 44.0
    set xtr 48.0
    set xvz 108.05
    set xsp 115.7
    # Cc: left column (cz; units flipped, bottom-plate contacts to the left),
    # right column (cz2), a 6 um gap between their MIM edges for xsw;
    # unit centres, rows 14 um apart
    set xccl 126.43
    set xccr 153.89
    set ycc1 7.6
    set ycc2 21.6
    # gap: centre, MIM edges at +-3.0
    set xg [expr {$xccl + 10.73 + 3.0}]
    # xsw: diffusion 2.0 to 12.0
    set ysw [expr {7.0 + 0.155}]
    # switch and inverter row above Cc: xi2, xtn (n), xtp, xi1 (p)
    set yrow 30.0
    set xa 139.0
    set xb 140.6
    set xc 142.4
    set xd 144.0

    # ---- rails
    # vss: p tap along the bottom, to the gap's tap column
    TAP p [expr {$xdl - 5.24}] 0.02 [expr {$xg - 1.95}] 0.43
    R m1 [expr {$xdl - 5.24}] 0.0 [expr {$xg - 1.95}] 0.45
    # vdd: n tap along the top of row 3, in its n-well, on to the switch row
    TAP n 37.0 [expr {$yvdd + 0.14}] 146.0 [expr {$yvdd + 0.55}]
    R m1 37.0 $yvdd 146.0 [expr {$yvdd + 0.7}]
    R nwell 36.8 [expr {$y3b - 0.7}] 111.5 [expr {$yvdd + 0.95}]
    R nwell 111.5 [expr {$yvdd - 0.5}] 146.2 [expr {$yvdd + 0.95}]

    # ---- row 1: mirror M3/M4 (ABBA: R0, R4 m; R2 x; R1, R3 vss)
    PLACE larch_core_n6p35x9p9 $xdl $ymir
    PLACE larch_core_mir $xmir $ymir
    PLACE larch_core_n6p35x9p9 $xdr $ymir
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

    # ---- row 1: M6 units, M6r, dummies
    set rtop6 [expr {$y1b + 2.0}]
    for {set k 0} {$k <= $n6} {incr k} {
        set xs [expr {$xs0 + $k * $pitch}]
        PLACE larch_core_n2x2 $xs $y6
        set xdn [expr {$xs - 1.145}]
        set xsrc [expr {$xs + 1.145}]
        # source strip to the vss rail
        R m1 [expr {$xsrc - 0.115}] 0.2 [expr {$xsrc + 0.115}] $y1b
        if {$k == 0 || $k == $n6} {
            # dummy
            R m1 [expr {$xs - 1.26}] [expr {$rtop6 - 0.3}] [expr {$xs + 1.26}] [expr {$p6 + 0.115}]
            R m1 [expr {$xdn - 0.115}] 0.2 [expr {$xdn + 0.115}] $y1b
        } elseif {$k == $m6r || $k == $m6r + 1} {
            # M6r: diode, drain down to r6
            R m1 [expr {$xs - 1.26}] [expr {$rtop6 - 0.3}] [expr {$xs + 0.5}] [expr {$p6 + 0.115}]
            R m1 [expr {$xdn - 0.115}] [expr {$yr6 - 0.13}] [expr {$xdn + 0.115}] $y1b
            V1 $xdn $yr6
        } else {
            # M6: gate on x, drain on out
            V1 $xs $p6
            V1 $xdn $yout1
        }
    }

    # ---- row 1: Mz (x, vz, cz), Mzr x2 (diode vz, source r6)
    PLACE larch_core_mz $xz $yz
    V1 [expr {$xz - 1.145}] $yx
    V1 [expr {$xz + 1.145}] $ycz
    V1 $xz $pz
    foreach xu [list $xzr $xzr2] {
        PLACE larch_core_mzr $xu $y6
        R m1 [expr {$xu - 1.26}] [expr {$rtop6 - 0.3}] [expr {$xu + 0.5}] [expr {$p6 + 0.115}]
        V1 $xu $p6
        set xzrs [expr {$xu + 1.145}]
        R m1 [expr {$xzrs - 0.115}] [expr {$yr6 - 0.13}] [expr {$xzrs + 0.115}] $y1b
        V1 $xzrs $yr6
    }

    # ---- disable: xd1, xd2 (en inverter), xdx (x to vss), left of Mz
    # one row above M6's right dummy (vss); xdx's drain 1.6 um of m1 onto
    # Mz's drain strip, so x gains no wire near out or Cc; vdd from the rail
    # on one m3 riser
    set xdx 103.3
    set xd2 [expr {$xdx - 1.6}]
    set xd1 [expr {$xd2 - 1.8}]
    set xdt [expr {$xd1 - 1.2}]
    set yde 4.755
    set yds [expr {$yde - 0.155}]
    PLACE larch_core_n042 $xdx $yde
    PLACE larch_core_n042 $xd2 $yde
    PLACE larch_core_p042t $xd1 [expr {$yde + 0.025}]
    # xd1's n-well and its n tap on vdd
    R nwell [expr {$xdt - 0.6}] [expr {$yde - 0.675}] [expr {$xd1 + 0.72}] [expr {$yde + 0.555}]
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
    # vss: sources of xd2 and xdx down to the dummy's strap
    R m1 [expr {$xd2 + 0.28}] [expr {$p6 - 0.1}] [expr {$xdx - 0.28}] $yds
    # x: xdx's drain to Mz's drain strip
    R m1 [expr {$xdx + 0.28}] [expr {$yds - 0.115}] [expr {$xz - 1.03}] [expr {$yds + 0.115}]

    # ---- row 1 buses (m2)
    # x: mirror R2 to Mz drain, over the M6 gates
    M2H $xmir [expr {$xz - 1.145}] $yx
    # out: M6 drains to the out spine
    M2H [expr {$xs0 + $pitch - 1.145}] [expr {$xsp + 0.02}] $yout1
    # r6: M6r drains to Mzr sources
    M2H [expr {$xs0 + $m6r * $pitch - 1.145}] $xzrs $yr6

    # ---- row 2: input pair in the t well
    PLACE larch_core_pair $xp $y2
    set xpd1 [expr {$xp - 11.525}]
    set xpd2 [expr {$xp + 11.525}]
    PLACE larch_core_p10x1 $xpd1 $y2
    PLACE larch_core_p10x1 $xpd2 $y2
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

    # ---- row 3: VBP units
    for {set k 0} {$k <= $n3} {incr k} {
        set x3 [expr {$x30 + $k * $pitch}]
        PLACE larch_core_p10x2 $x3 $y3
        set xdn [expr {$x3 - 1.145}]
        set xsrc [expr {$x3 + 1.145}]
        # source strip to the vdd rail
        R m1 [expr {$xsrc - 0.115}] [expr {$y3b + 10}] [expr {$xsrc + 0.115}] [expr {$yvdd + 0.1}]
        if {$k == 0 || $k == $n3} {
            # dummy
            R m1 [expr {$x3 - 1.26}] [expr {$yvbp - 0.115}] [expr {$x3 + 1.26}] [expr {$y3b + 0.3}]
            R m1 [expr {$xdn - 0.115}] [expr {$y3b + 10}] [expr {$xdn + 0.115}] [expr {$yvdd + 0.1}]
            continue
        }
        V1 $x3 $yvbp
        if {$k <= 5} {
            # M5: drain on t
            V1 $xdn $yd3
        } elseif {$k <= 22} {
            # M7: drain on out
            V1 $xdn $yd3
        } else {
            # Miz: drain on vz
            V1 $xdn $yvz3
        }
    }
    # row 3 buses
    M2H [expr {$x30 + $pitch}] [expr {$x30 + 24 * $pitch}] $yvbp
    M2H [expr {$x30 + $pitch - 1.145}] [expr {$x30 + 5 * $pitch - 1.145}] $yd3
    M2H [expr {$x30 + 6 * $pitch - 1.145}] [expr {$xsp + 0.02}] $yd3
    M2H [expr {$x30 + 23 * $pitch - 1.145}] $xvz $yvz3

    # ---- risers (m3)
    # m: mirror strap to the pair's m track
    V1 $xmr $pmir
    M3V $xmr $pmir $ymp
    # x: x bus to the pair's x track
    M3V $xxr $yx $yxp
    # t: pair sources to the M5 drains
    M3V $xtr $ytp $yd3
    # vz: Miz drain to the gates of Mz and Mzr
    M2H $xz $xvz $pz
    M2H $xvz $xzr2 $yx
    M3V $xvz $yvz3 $yx
    V2 $xvz $pz
    # out: M6 and M7 drains; the spine runs on the left column's bottom plates
    M3V $xsp $yout1 $yd3

    # ---- Cc: four units of 20 x 12.26
    # left column xcc1 (lower), xcc2 (upper): top plates cz
    PLACE larch_core_cc $xccl $ycc1 h
    PLACE larch_core_cc $xccl $ycc2 h
    # right column xcc3 (lower), xcc4 (upper): top plates cz2
    PLACE larch_core_cc $xccr $ycc1
    PLACE larch_core_cc $xccr $ycc2
    # bottom plates (out): m3 across each column's neck, a bar over the gap
    set yneck [expr {($ycc1 + $ycc2) / 2}]
    R m3 [expr {$xccl - 10.93}] [expr {$yneck - 0.7}] [expr {$xccl + 10.93}] [expr {$yneck + 0.7}]
    R m3 [expr {$xccr - 10.93}] [expr {$yneck - 0.7}] [expr {$xccr + 10.93}] [expr {$yneck + 0.7}]
    R m3 [expr {$xg - 3.16}] [expr {$ycc2 + 6.2}] [expr {$xg + 3.14}] [expr {$ycc2 + 7.33}]
    # top plates: m4 across each column's neck
    R m4 [expr {$xccl - 8.93}] [expr {$yneck - 1.3}] [expr {$xccl + 10.37}] [expr {$yneck + 1.3}]
    R m4 [expr {$xccr - 10.37}] [expr {$yneck - 1.3}] [expr {$xccr + 8.93}] [expr {$yneck + 1.3}]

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

    # ---- xsw in the gap: cz strip left, cz2 strip right, gate g8b above
    PLACE larch_core_sw $xg $ysw
    set xswl [expr {$xg - 0.395}]
    set xswr [expr {$xg + 0.395}]
    set xstl [expr {$xg - 1.0}]
    set xstr [expr {$xg + 1.0}]
    # strips to m2, m2 to via stacks 1.75 um from the MIM edges, m4 onto the plates
    R m2 [expr {$xstl - 0.18}] 2.55 [expr {$xswl + 0.18}] 11.35
    R m2 [expr {$xswr - 0.18}] 2.55 [expr {$xstr + 0.18}] 11.35
    R m3 [expr {$xstl - 0.25}] 2.55 [expr {$xstl + 0.25}] 11.35
    R m3 [expr {$xstr - 0.25}] 2.55 [expr {$xstr + 0.25}] 11.35
    for {set i 0} {$i < 7} {incr i} {
        set yv [expr {2.9 + 1.35 * $i}]
        V1 $xswl $yv
        V1 $xswr $yv
        V2 $xstl $yv
        V3 $xstl $yv
        V2 $xstr $yv
        V3 $xstr $yv
    }
    R m4 [expr {$xccl + 10.3}] 2.55 [expr {$xstl + 0.25}] 11.35
    R m4 [expr {$xstr - 0.25}] 2.55 [expr {$xccr - 10.3}] 11.35
    # vss: p tap column in the gap, from the rail up to the switch row
    TAP p [expr {$xg - 2.36}] 0.02 [expr {$xg - 1.95}] 27.5
    R m1 [expr {$xg - 2.3}] 27.4 [expr {$xg - 2.01}] [expr {$yrow - 0.04}]

    # ---- switch row above Cc: xi2, xtn, xtp, xi1
    set ys [expr {$yrow - 0.155}]
    PLACE larch_core_n042 $xa $yrow
    PLACE larch_core_n042 $xb $yrow
    PLACE larch_core_p042b $xc [expr {$yrow - 0.335}]
    PLACE larch_core_p042t $xd [expr {$yrow + 0.025}]
    R nwell [expr {$xc - 0.72}] [expr {$yrow - 0.865}] 146.2 [expr {$yvdd - 0.4}]
    # g8: gates of xi2, xtn, xi1 (contacts above the row)
    R m1 [expr {$xa - 0.23}] [expr {$yrow + 0.215}] [expr {$xd + 0.23}] [expr {$yrow + 0.49}]
    # g8b: drains of xi2 and xi1, gate of xtp (contact below the row), down to xsw
    R m1 [expr {$xa + 0.28}] [expr {$yrow - 0.8}] [expr {$xd - 0.28}] [expr {$yrow - 0.57}]
    R m1 [expr {$xa + 0.28}] [expr {$yrow - 0.7}] [expr {$xa + 0.51}] [expr {$ys}]
    R m1 [expr {$xd - 0.51}] [expr {$yrow - 0.7}] [expr {$xd - 0.28}] [expr {$ys}]
    R m1 [expr {$xg - 0.115}] [expr {$ysw + 5.0}] [expr {$xg + 0.115}] [expr {$yrow - 0.6}]
    # vss: xi2 source to the tap column
    R m1 [expr {$xg - 2.3}] [expr {$ys - 0.115}] [expr {$xa - 0.28}] [expr {$ys + 0.115}]
    # vdd: xi1 source up to the rail
    R m1 [expr {$xd + 0.28}] [expr {$ys - 0.115}] [expr {$xd + 1.3}] [expr {$ys + 0.115}]
    R m1 [expr {$xd + 1.0}] [expr {$ys - 0.115}] [expr {$xd + 1.3}] [expr {$yvdd + 0.1}]
    # cz2: xtn and xtp strips joined on m1, m2 up to a via stack, m4 down to
    # the upper right top plate
    R m1 [expr {$xb + 0.28}] [expr {$ys - 0.115}] [expr {$xc - 0.28}] [expr {$ys + 0.115}]
    set xtg [expr {($xb + $xc) / 2}]
    set ytg [expr {$yrow + 1.3}]
    V1 $xtg $ys
    R m2 [expr {$xtg - 0.14}] $ys [expr {$xtg + 0.14}] $ytg
    V2 $xtg $ytg
    R m3 [expr {$xtg - 0.25}] [expr {$ytg - 0.25}] [expr {$xtg + 0.25}] [expr {$ytg + 0.25}]
    V3 $xtg $ytg
    R m4 [expr {$xtg - 0.25}] [expr {$ytg - 0.25}] [expr {$xccr - 9.8}] [expr {$ytg + 0.25}]
    R m4 [expr {$xccr - 10.4}] [expr {$ycc2 + 5.7}] [expr {$xccr - 9.8}] [expr {$ytg + 0.25}]
    # out: xtn and xtp strips on m3, down to the bar
    foreach xo [list [expr {$xb - 0.395}] [expr {$xc + 0.395}]] {
        V1 $xo $ys
        V2 $xo $ys
    }
    R m3 [expr {$xb - 0.595}] [expr {$ys - 0.2}] [expr {$xc + 0.595}] [expr {$ys + 0.2}]
    R m3 [expr {$xb - 0.595}] [expr {$ycc2 + 7.0}] [expr {$xb - 0.195}] [expr {$ys + 0.2}]

    # ---- labels: ports in the schematic's order, then the probed inner nets
    LBL vdd m1 70.0 [expr {$yvdd + 0.35}] 1
    LBL vss m1 50.0 0.225 2
    LBL inp m2 $xp $yinp 3
    LBL inm m2 $xp $yinm 4
    LBL out m3 $xsp 10.0 5
    LBL vbp m2 70.0 $yvbp 6
    LBL g8 m1 [expr {$xb + 0.9}] [expr {$yrow + 0.35}] 7
    LBL en m1 [expr {$xd1 + 0.9}] [expr {$yde + 0.35}] 8
    LBL t m2 $xp $ytp
    LBL x m2 60.0 $yx
    LBL cz m2 112.0 $ycz
    LBL cz2 m2 [expr {$xstr - 0.1}] 7.0
    LBL vz m3 $xvz 10.0
    LBL m m2 $xp $ymp
    LBL r6 m2 90.0 $yr6
    LBL enb m2 [expr {($xeb + $xdx) / 2}] $yeb

    # ---- write
    select top cell
    writeall force
    gds write larch_core.gds
} err]} {
    puts stderr "larch_core.tcl: $err"
    exit 1
}
quit -noprompt
