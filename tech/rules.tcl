# Slice template numbers in um, each with its reason (rule names as in the kit's Magic deck)

namespace eval ::shale {
    variable rule [dict create]
    variable why  [dict create]
    namespace export R x y level
}

proc ::shale::define {name value reason} {
    variable rule
    variable why
    if {[dict exists $rule $name]} {
        error "rule $name is defined twice"
    }
    dict set rule $name $value
    dict set why $name $reason
}

proc ::shale::R {name} {
    variable rule
    if {![dict exists $rule $name]} {
        error "no rule named $name"
    }
    return [dict get $rule $name]
}

namespace eval ::shale {

# site and grid
define grid        0.005 "the kit's manufacturing grid and Magic's internal unit at magscale 1 2"
define site.name   shale "one column by one bit pitch"
define site.width  0.46  "contacted gate pitch 0.43 (0.15 gate, 2 x 0.055 licon.11, 0.17 licon) rounded up to the kit's met2 routing pitch"
define site.height 3.40  "ten 0.34 met2 tracks, the kit's met1 pitch. Eight tracks leave room for only two poly contact levels between the rows, and a flip-flop needs three (see pc.g)"

# columns and tracks
define column.pitch  0.46 "one gate and one contacted diffusion per site"
define column.gate0  0.23 "gate column c sits at 0.23 + 0.46 c, under the kit's met2 tracks, so a pin on it has a router access point"
define track.x       0.23 "li1 and met1 vertical tracks every half column (x = 0.23 m). Odd m are gate columns, even m diffusion columns. Two wires on neighbouring half columns violate li.3 and met1.2, so at any height only one of them may carry metal"
define track.y       0.34 "horizontal tracks y = 0.34 j for li1, met1 and met2, the kit's met1 pitch"
define track.count   11    "tracks j = 0 to 10 in a slice"

# widths
define li1.width   0.17 "li.1"
define met1.width  0.14 "met1.1"
define met2.width  0.14 "met2.1"
define li1.space   0.17 "li.3"
define met1.space  0.14 "met1.2"
define met2.space  0.14 "met2.2"

# rails
define rail.width     0.28 "met2 rails on j = 0 (VGND) and j = 10 (VPWR). 0.28 is the least met2 that takes a via2 (via2 width 280 in the Magic deck, 0.04 enclosure in the tech LEF), so pdngen and the reg8 stripes can land on it"
define rail.keepout   {1 9} "a 0.28 rail leaves 0.13 to a wire on track 1 or 9, under met2.2, so these tracks carry no met2"
define rail.strip     0.17 "li1 strip under each rail, centred on the cell edge. Diffusion contacts of supply nodes reach it on li1"
define signal.tracks  {2 3 4 5 6 7 8} "met2 tracks open to signals"
define data.d         3 "D on met2 track 3 in every flip-flop"
define data.q         5 "Q on met2 track 5 in every flip-flop"
define data.via2.keepout 0.65 "the router's via2 on D or Q has 0.28 x 0.37 of met2, which leaves 0.13 to a wire on the next track (met2.2), so the tracks beside D and Q carry no met2 within 0.65 of the pin's via2 site, and the site lies on a gate column"

# rail stitches: li1 strip, mcon, met1 pad, via1, met2 rail
define stitch.padx    0.32 "via1 pad is 0.26 (width v1/m1 260) plus 0.03 on two opposite sides (via.5a). Laid along the edge so that it reaches only 0.13 into the next row"
define stitch.pady    0.26 "half of it (0.13) lies in the abutting row"
define pin.end        0.27 "control and signal pins on met1 stop 0.27 short of the top and bottom edge: a stitch pad reaches 0.13 over the edge and 0.14 of met1.2 must remain, so cells stacked in any placement never touch"

# control columns, counted in the flip-flop cell's own columns
define control.RESET_B 12 "asynchronous reset line, over the reset gates of sh_dffr. It crosses the head row to the macro's top edge, so neither head has met1 within spacing of this column"
define control.SET_B   13 "asynchronous set line, beside RESET_B, and like it kept clear of met1 in both heads"
define control.CLK     5  "met1 line under the head's CLK pin (head column c5 of both heads)"
define control.CLKB    9  "met1 line under the head's CLKB pin (head column c9 of both heads)"
define control.DE      15 "reserved for the enable slices of the second ring. Outside sh_clkdrv (14 sites); sh_clkdrv_2 has met1 on half column 32 beside it"
define control.DEB     17 "reserved for the enable slices of the second ring, clear of met1 in both heads. The narrowest flip-flop (sh_dffr, 21 sites) ends at column 20"
define head.offset     0  "both heads sit on a flip-flop's origin, so their CLK and CLKB pins lie on the CLK and CLKB columns"

# devices
define device.n     sky130_fd_pr__nfet_01v8 "thin-oxide nfet"
define device.p     sky130_fd_pr__pfet_01v8 "thin-oxide pfet"
define device.l     0.15 "minimum channel length"
define device.wmin  0.42 "least width with a model bin for both devices. There is no areaid.standardc, so the 0.36 nfet minimum of the kit's cells does not apply"

# rows: n0 below p0
define n0.bottom    0.315 "ndiff bottom. 0.315 from the edge so that the implant Magic grows around it (0.125) stays 0.19 from the edge and meets the next row's implant at 0.38 (nsd.1)"
define n0.wmax      0.94 "ndiff top at most 1.255, 0.19 below a gate contact on pc.g (licon.14). The n-well edge (diff/tap.9) would allow 1.045"
define n0.wpc       0.43 "ndiff top at most 0.745 where a gate contact sits on pc.n, 0.19 below it (licon.14)"
define p0.top       3.085 "pdiff top, 0.315 from the edge, as for n0"
define p0.wmax      0.725 "pdiff bottom at least 2.36: 0.235 above a gate contact on pc.p (licon.9 with psdm.5a, 'pc to allpdiff 235')"
define ncon         0.525 "contact line of n0: licon centres, so that the li1 pad (0.08 over and under, li.5) ends 0.275 above the VGND strip"
define pcon         2.875 "contact line of p0, the mirror of ncon"
define contact.size 0.17  "licon and mcon (licon.1, ct.1)"
define contact.li   0.08  "li1 over a licon, above and below it (li.5)"

# gate contacts between the rows
define pc.n  1.02 "track 3: gate contacts of n-only poly and of shared gates. 0.20 above a 0.42 ndiff (licon.14 0.19)"
define pc.g  1.53 "gate contacts of any poly, halfway between pc.n and pc.p. A poly pad is 0.27 high, and pads on neighbouring gate columns lie 0.13 apart in x, so they keep poly.2 only when their levels differ by 0.48 or more. Three levels 0.51 apart let every column pick one whatever its neighbours use. The li1 pad touches tracks 4 and 5"
define pc.p  2.04 "track 6: gate contacts of p-only poly and of shared gates, 0.51 above pc.g"
define pc.poly.x 0.08 "poly over a poly licon on the left and right (licon.8a)"
define pc.poly.y 0.05 "poly over a poly licon above and below (licon.8)"
define pc.li.x   0.08 "li1 over a poly licon on the left and right (li.5), so the pad keeps 0.17 from li1 on the tracks above and below"
define poly.width 0.15 "poly.1a and the channel length"
define poly.endcap 0.13 "poly past diffusion (poly.8)"
define poly.space 0.21 "poly.2"

# metal pads
define mcon.m1.x 0.03 "met1 over mcon, left and right (ct.4)"
define mcon.m1.y 0.06 "met1 over mcon, above and below (m1.5)"
define via1.size 0.26 "Magic's via1 contact: 0.15 cut with 0.055 of metal (via.4a)"
define via1.ext  0.03 "more metal on two opposite sides (via.5a)"

# wells and implants
define nwell.edge  1.70 "n-well from here to the top edge, one straight line in every cell so that rows abut and MX-flipped rows share the well"
define implant.grow 0.125 "Magic grows nsdm and psdm 0.125 around diffusion. Every diffusion keeps 0.315 from each cell edge, so implants of neighbours meet at exactly 0.38 (nsd.1, psd.1)"
define edge.diff   0.315 "diffusion to any cell edge, for the implant spacing above"
define edge.columns 1    "the first and last gate column of every cell hold no gate: a contacted diffusion beside them would come closer than edge.diff to the side edge"
define edge.poly   0.105 "poly to any cell edge, half of poly.2"

# tap
define tap.sites  2 "a contacted ptap and ntap need 0.29 of diffusion plus 0.315 to each edge"
define tap.width  0.29 "tap diffusion width, licon plus 0.06 (licon.5c)"
}

# Coordinates of tracks and levels

proc ::shale::x {m} {
    return [expr {$m * [R track.x]}]
}

proc ::shale::y {j} {
    return [expr {$j * [R track.y]}]
}

# A level is a track (t0 to t10), a named line (ncon, pcon, pc.n, pc.g, pc.p,
# pin.lo, pin.hi) or a number in um.
proc ::shale::level {name} {
    if {[regexp {^t([0-9]|10)$} $name -> j]} {
        return [y $j]
    }
    switch -- $name {
        ncon   { return [R ncon] }
        pcon   { return [R pcon] }
        pc.n   { return [R pc.n] }
        pc.g   { return [R pc.g] }
        pc.p   { return [R pc.p] }
        pin.lo { return [R pin.end] }
        pin.hi { return [expr {[R site.height] - [R pin.end]}] }
        bottom { return 0.0 }
        top    { return [R site.height] }
    }
    if {[string is double -strict $name]} {
        return $name
    }
    error "unknown level \"$name\": expected t0 to t10, ncon, pcon, pc.n, pc.g, pc.p, pin.lo, pin.hi, bottom or top"
}
