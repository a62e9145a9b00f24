"""Procedures of the Magic layout library."""

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "layout" / "sky130" / "lib"
HARNESS = Path(__file__).parent / "cases" / "layout_library" / "harness.tcl"
MAGIC = os.environ.get("MAGIC", "magic")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# Bound the session
# All cases take about a second, and a procedure that loops on a garbled count would otherwise hold the run.
TIMEOUT = 120

# Match the error messages
WORD = "'wide' is not a whole number of nm"
UM = "'0.35' is not a whole number of nm"
GRID = "352 nm is off the 5 nm grid"
MISSING = "wrong # args"


@dataclass(frozen=True)
class Case:
    procedure: str
    label: str
    script: str
    values: str | None = None
    error: str | None = None

    @property
    def name(self):
        return f"{self.procedure}.{self.label}"


def ok(procedure, label, script, values):
    return [Case(procedure, label, script, values=values)]


def fails(procedure, label, script, error):
    return [Case(procedure, label, script, error=error)]


def missing(procedure, script):
    return fails(procedure, "missing_argument", script, MISSING)


def garbled(procedure, script, word=WORD, um=UM, grid=GRID):
    """Three cases with SIZE in the script replaced by a word, a size in um and a size off the grid."""
    return [
        Case(procedure, "word_size", script.replace("SIZE", "wide"), error=word),
        Case(procedure, "size_in_um", script.replace("SIZE", "0.35"), error=um),
        Case(procedure, "size_off_grid", script.replace("SIZE", "352"), error=grid),
    ]


def garbled_count(procedure, script):
    """Three cases with COUNT in the script replaced by a word, a fraction and a negative count."""
    return [
        Case(procedure, "word_count", script.replace("COUNT", "wide"), error="'wide' is not a whole number"),
        Case(procedure, "fraction_count", script.replace("COUNT", "0.35"), error="'0.35' is not a whole number"),
        Case(procedure, "negative_count", script.replace("COUNT", "-1"), error="'-1' is not a whole number"),
    ]


def sizes_text(width=420, fingers=1, series=None):
    """A sizes file with part alpha as given and part beta at the upper limits."""
    lines = [f"set width_nm(alpha) {width}", f"set fingers(alpha) {fingers}",
             "set width_nm(beta) 8000", "set fingers(beta) 40", "set series(beta) 16"]
    if series is not None:
        lines.append(f"set series(alpha) {series}")
    return "\\n".join(lines)


def read_sizes_case(label, error, **sizes):
    return fails("read_sizes", label, f'sizes_file "{sizes_text(**sizes)}"\nread_sizes {{alpha beta}}', error)


# Check sizes and boxes
RULES = [
    *ok("nm", "whole", "list [nm 350] [nm 355] [nm -355]", "350 355 -355"),
    *fails("nm", "hexadecimal", "nm 0x0a", "'0x0a' is not a whole number of nm"),
    *fails("nm", "leading_zero", "nm 0120", "'0120' is not a whole number of nm"),
    *missing("nm", "nm"),
    *garbled("nm", "nm SIZE"),

    *ok("positive_nm", "smallest", "positive_nm 5", "5"),
    *fails("positive_nm", "zero", "positive_nm 0", "0 nm is not positive"),
    *fails("positive_nm", "negative", "positive_nm -5", "-5 nm is not positive"),
    *missing("positive_nm", "positive_nm"),
    *garbled("positive_nm", "positive_nm SIZE"),

    *ok("whole_count", "smallest", "list [whole_count 0] [whole_count 1 fingers 1]", "0 1"),
    *fails("whole_count", "under_least", "whole_count 0 fingers 1", "fingers '0' is not a whole number of at least 1"),
    *fails("whole_count", "hexadecimal", "whole_count 0x10", "'0x10' is not a whole number"),
    *missing("whole_count", "whole_count"),
    *garbled_count("whole_count", "whole_count COUNT"),

    *ok("um", "format", "list [um 350] [um -5]", "0.350um -0.005um"),
    *missing("um", "um"),
    *garbled("um", "um SIZE"),

    *ok("rect", "box", "rect metal1 -100 200 400 600\nmeasure metal1", "-100 200 400 600"),
    *ok("rect", "thinnest", "rect metal1 0 0 5 100\nmeasure metal1", "0 0 5 100"),
    *fails("rect", "no_area", "rect metal1 0 0 0 100", "metal1 box 0 0 0 100 has no area"),
    *fails("rect", "unknown_layer", "rect metall 0 0 100 100", "layer metall is not a layer of the technology"),
    *missing("rect", "rect metal1 0 0 100"),
    *garbled("rect", "rect metal1 0 0 SIZE 100"),

    *ok("square", "box", "square via1 300 500 130\nmeasure via1", "170 370 430 630"),
    *ok("square", "smallest", "square metal1 0 0 5\nmeasure metal1", "-5 -5 5 5"),
    *fails("square", "zero_half", "square metal1 0 0 0", "metal1 half size 0 nm is not positive"),
    *missing("square", "square metal1 0 0"),
    *garbled("square", "square via1 0 0 SIZE"),

    *ok("half_down", "grid", "list [half_down 350] [half_down 355] [half_down -355]", "175 175 -180"),
    *missing("half_down", "half_down"),
    *garbled("half_down", "half_down SIZE"),
]

# Check the sizes file
SIZES = [
    *ok("read_sizes", "limits", f'sizes_file "{sizes_text()}"\nread_sizes {{alpha beta}}\n'
        "list $::width_nm(alpha) $::fingers(alpha) $::series(alpha) $::width_nm(beta) $::fingers(beta) "
        "$::series(beta)", "420 1 1 8000 40 16"),
    *read_sizes_case("narrow", "w_finger of 415 nm is outside 420 to 8000 nm", width=415),
    *read_sizes_case("wide", "w_finger of 8005 nm is outside 420 to 8000 nm", width=8005),
    *read_sizes_case("no_finger", "0 fingers is outside 1 to 40", fingers=0),
    *read_sizes_case("many_fingers", "41 fingers is outside 1 to 40", fingers=41),
    *read_sizes_case("no_series", "0 devices in series is outside 1 to 16", series=0),
    *read_sizes_case("long_series", "17 devices in series is outside 1 to 16", series=17),
    *read_sizes_case("word_size", "w_finger of wide nm is outside", width="wide"),
    *read_sizes_case("size_in_um", "w_finger of 0.35 nm is outside", width=0.35),
    *read_sizes_case("size_off_grid", "w_finger 423 nm is off the 5 nm grid", width=423),
    *fails("read_sizes", "no_part", f'sizes_file "{sizes_text()}"\nread_sizes {{alpha gamma}}',
           "has no size for part gamma"),
    *fails("read_sizes", "no_sizes_variable", "read_sizes {alpha}", "environment variable SIZES is not set"),
    *fails("read_sizes", "no_gds_variable", f'sizes_file "{sizes_text()}"\nunset ::env(GDS)\nread_sizes {{alpha}}',
           "environment variable GDS is not set"),
    *fails("read_sizes", "no_file", "set ::env(SIZES) [file join $::work_folder absent.tcl]\nread_sizes {alpha}",
           "absent.tcl is missing"),
    *missing("read_sizes", "read_sizes"),
    *ok("read_sizes", "raised_limit", f'sizes_file "{sizes_text(width=9450)}"\nread_sizes {{alpha beta}} 20000\n'
        "list $::width_nm(alpha) $::fingers(alpha)", "9450 1"),
    *fails("read_sizes", "over_raised_limit", f'sizes_file "{sizes_text(width=20005)}"\nread_sizes {{alpha}} 20000',
           "w_finger of 20005 nm is outside 420 to 20000 nm"),
    *[Case("read_sizes", f"widest_{case.label}", case.script, error=case.error)
      for case in garbled("read_sizes", f'sizes_file "{sizes_text()}"\nread_sizes {{alpha}} SIZE')],

    # Fold 9.455 um into three fingers
    # 9455 nm is 1891 grid steps, which split 630, 630 and 631.
    *ok("fold_part", "uneven", """
        set ::width_nm(wide) 9455
        set ::fingers(wide) 2
        set pieces [fold_part wide 4000]
        list $pieces $::width_nm(wide_folded) $::fingers(wide_folded) $::width_nm(wide_folded_wide) \\
            $::fingers(wide_folded_wide) $::width_nm(wide)
        """, "{wide_folded wide_folded_wide} 3150 4 3155 2 9455"),
    *ok("fold_part", "even", """
        set ::width_nm(wide) 8000
        set ::fingers(wide) 1
        list [fold_part wide 4000] $::width_nm(wide_folded) $::fingers(wide_folded) \\
            [info exists ::width_nm(wide_folded_wide)]
        """, "wide_folded 4000 2 0"),
    *ok("fold_part", "no_fold", "list [fold_part single 1000] [info exists ::width_nm(single_folded)]", "single 0"),
    *fails("fold_part", "series", "fold_part stacked 500",
           "part stacked: a finger of 2 devices in series cannot fold; give it more fingers instead"),
    *fails("fold_part", "no_size", "fold_part absent 4000", "part absent has no size"),
    *fails("fold_part", "under_narrowest", "fold_part single 415",
           "widest finger of 415 nm is under the narrowest width of 420 nm"),
    *fails("fold_part", "narrow_folds", "set ::width_nm(single) 865\nfold_part single 430",
           "part single: 865 nm folds into fingers of 285 nm, under 420 nm"),
    *missing("fold_part", "fold_part single"),
    *garbled("fold_part", "fold_part single SIZE"),

    # Fold beside a chain in series
    # The 5 um chain cannot fold, so the 9.455 um part folds into two fingers of at most 5 um, not three.
    *ok("fold_devices", "beside_series", """
        set ::width_nm(stacked) 5000
        set ::width_nm(wide) 9455
        set ::fingers(wide) 1
        set devices [fold_devices {{stacked g s d} {wide h d e} {single k e f}} 4000]
        list $devices $::width_nm(wide_folded) $::width_nm(wide_folded_wide)
        """, "{{stacked g s d} {wide_folded h d e} {wide_folded_wide h d e} {single k e f}} 4725 4730"),
    *ok("fold_devices", "no_fold", "fold_devices {{single g s d} {double g d s}} 4000",
        "{single g s d} {double g d s}"),
    *fails("fold_devices", "not_a_device", "fold_devices {{single g s}} 4000",
           "device 'single g s' is not {part gate source drain}"),
    *fails("fold_devices", "no_size", "fold_devices {{absent g s d}} 4000", "part absent has no size"),
    *missing("fold_devices", "fold_devices {{single g s d}}"),
    *garbled("fold_devices", "fold_devices {{single g s d}} SIZE"),
]

# Check device rows
ROWS = [
    *ok("chain", "shared_end", "chain {{single g1 a b} {single g2 a c}}",
        "{region b} {gate g1 single} {region a} {gate g2 single} {region c}"),
    *ok("chain", "two_fingers", "chain {{double g s d}}",
        "{region s} {gate g double} {region d} {gate g double} {region s}"),
    *ok("chain", "series", "chain {{stacked g s d}}",
        "{region d} {gate g stacked} {inner {} stacked} {gate g stacked} {region s}"),
    *ok("chain", "break", "chain {{single g1 a b} {single g2 c d}}",
        "{region b} {gate g1 single} {region a} break {region d} {gate g2 single} {region c}"),
    *fails("chain", "not_a_device", "chain {{single g s}}", "device 'single g s' is not {part gate source drain}"),
    *fails("chain", "no_size", "chain {{absent g s d}}", "part absent has no size"),
    *missing("chain", "chain"),

    *ok("mirror_half", "row", "mirror_half {{region a} {gate g single} {region b}} {a A b B g G} {single double}",
        "{region a} {gate g single} {region b} {break centre} {region B {}} {gate G double} {region A {}}"),
    *ok("mirror_half", "series", "mirror_half {{gate g stacked} {inner {} stacked}} {g G} {stacked stacked}",
        "{gate g stacked} {inner {} stacked} {break centre} {inner {} stacked} {gate G stacked}"),
    *fails("mirror_half", "no_net_partner", "mirror_half {{region a}} {} {}", "net a has no partner in the mirror"),
    *fails("mirror_half", "no_part_partner", "mirror_half {{gate g single}} {g g} {}",
           "part single has no partner in the mirror"),
    *missing("mirror_half", "mirror_half {{region a}} {a a}"),

    *ok("mirror_elements", "reversed", "mirror_elements {{region a} {gate g single} {region b} break} {a A b B g G} "
        "{single double}", "break {region B {}} {gate G double} {region A {}}"),
    *ok("mirror_elements", "drops_centre", "mirror_elements {{region a {} centre}} {a A} {}", "{region A {}}"),
    *fails("mirror_elements", "no_net_partner", "mirror_elements {{region a}} {b B} {}",
           "net a has no partner in the mirror"),
    *missing("mirror_elements", "mirror_elements {{region a}} {a A}"),

    *ok("place", "centred", "lmap element [place {{region s} {gate g single} {region d}}] "
        "{list [dict get $element kind] [dict get $element x0] [dict get $element x1]}",
        "{region -490 -175} {gate -175 175} {region 175 490}"),
    *ok("place", "shared_region", "lmap element [place [chain {{double g s d}}]] "
        "{list [dict get $element kind] [dict get $element x0] [dict get $element x1]}",
        "{region -835 -520} {gate -520 -170} {region -170 170} {gate 170 520} {region 520 835}"),
    *ok("place", "series", "lmap element [place [chain {{stacked g s d}}]] "
        "{list [dict get $element kind] [dict get $element x0] [dict get $element x1]}",
        "{region -770 -455} {gate -455 -105} {inner -105 105} {gate 105 455} {region 455 770}"),
    *ok("place", "centre_break", "lmap element [place [mirror_half {{region a} {gate g single} {region b}} "
        "{a a b b g g} {single single}]] {list [dict get $element kind] [dict get $element x0] [dict get $element x1]}",
        "{region -1115 -800} {gate -800 -450} {region -450 -135} {break -135 135} {region 135 450} {gate 450 800} "
        "{region 800 1115}"),
    *ok("place", "centre_mark", "lmap element [place {{region s} {gate g single} {region d {} centre} "
        "{gate g single} {region s}}] {list [dict get $element kind] [dict get $element x0] [dict get $element x1]}",
        "{region -835 -520} {gate -520 -170} {region -170 170} {gate 170 520} {region 520 835}"),
    *fails("place", "two_centres", "place {{region a {} centre} {gate g single} {region b} {break centre}}",
           "row has more than one centre"),
    *fails("place", "unknown_kind", "place {{hole x}}", "row element 'hole x' is of no known kind"),
    *missing("place", "place"),

    *ok("fill_row", "single", """
        set row [fill_row single n [place {{region d} {gate g single} {region s}}] down {s up d ring}]
        set summary [list [dict get $row low] [dict get $row high] [dict get $row x0] [dict get $row x1]]
        foreach element [dict get $row elements] {
            lappend summary [list [dict get $element kind] [dict get $element centre] [dict get $element side]]
        }
        return $summary
        """, "-500 500 -490 490 {region -345 ring} {gate 0 down} {region 345 up}"),
    *ok("fill_row", "step", """
        set row [fill_row step n [place {{region a} {gate g single} {region b} {gate g narrow} {region c}}] \\
            down {a up b up c up}]
        set element [lindex [dict get $row elements] 2]
        list [dict get $element shapes] [dict get $element contact_low] [dict get $element contact_high]
        """, "{{-170 -300 170 300} {-170 -500 95 500}} -240 240"),
    *ok("fill_row", "tied_gate", """
        set row [fill_row tie p [place {{region VDD} {gate VDD single} {region VDD}}] down {VDD rail}]
        lmap element [dict get $row elements] {dict get $element side}
        """, "rail rail rail"),
    *fails("fill_row", "polarity", "fill_row r q [place {{region s} {gate g single} {region d}}] down {s up d up}",
           "row r: polarity q is neither n nor p"),
    *fails("fill_row", "gate_side", "fill_row r n [place {{region s} {gate g single} {region d}}] left {s up d up}",
           "row r: gate side left is neither up nor down"),
    *fails("fill_row", "no_side", "fill_row r n [place {{region s} {gate g single} {region d}}] down {s up}",
           "row r has no side for net d"),
    *fails("fill_row", "open_series", "fill_row r n [place {{region s} {gate g stacked} {inner {} stacked}}] "
           "down {s up}", "row r: a series chain ends without a gate"),
    *missing("fill_row", "fill_row r n [place {{region s} {gate g single} {region d}}] down"),
    *garbled("fill_row", "set ::width_nm(single) SIZE\n"
             "fill_row r n [place {{region s} {gate g single} {region d}}] down {s up d up}"),

    *ok("device_row", "two_fingers", """
        set row [device_row r n {{double g s d}} up {s down d down}]
        list [dict get $row x0] [dict get $row x1] [pins $row up] [pins $row down]
        """, "-835 835 {{g -345} {g 345}} {{s -690} {d 0} {s 690}}"),
    *fails("device_row", "not_a_device", "device_row r n {{double g s}} up {}",
           "device 'double g s' is not {part gate source drain}"),
    *missing("device_row", "device_row r n {{double g s d}} up"),

    *ok("pins", "sides", "list [pins [single_row] up] [pins [single_row] down] [pins [single_row] ring]",
        "{{s 345}} {{g 0}} {{d -345}}"),
    *fails("pins", "unknown_side", "pins [single_row] left", "side left is not up, down, ring or rail"),
    *missing("pins", "pins [single_row]"),

    # Measure straps with their vias
    # Magic paints a via in place of the layers under it, so a strap alone stops short of its lane.
    *ok("draw_row", "n_row", """
        draw_row [single_row] 0 {{{{s 145 545}}} {800}} {{{{g -200 200}}} {-900}} {ring -1500 tap 1500}
        list [measure nfetlvt] [measure ndiff] [measure ndiffc] [measure poly] [measure polycont] \\
            [measure locali,viali] [measure locali,viali {-500 -2000 -200 2000}] [measure viali]
        """, "{-175 -500 175 500} {-490 -500 490 500} {-430 -440 430 440} {-175 -1070 175 650} "
        "{-85 -985 85 -815} {-430 -1500 430 885} {-430 -1500 -260 520} {-85 -985 430 885}"),
    *ok("draw_row", "p_row", """
        draw_row [top_row] 1000 {{{{g -200 200}}} {2000}} {{{{s 145 545}}} {0}} {ring -1500 tap 2500}
        list [measure pfetlvt] [measure pdiff] [measure poly] [measure locali,viali] \\
            [measure locali,viali {-500 -2000 -200 3000}]
        """, "{-175 500 175 1500} {-490 500 490 1500} {-175 350 175 2170} {-430 -85 430 2500} {-430 480 -260 2500}"),
    *ok("draw_row", "tied_gate", """
        draw_row [device_row tie p {{single VDD VDD VDD}} down {VDD rail}] 0 {{} {}} {{} {}} {ring -1500 tap 1500}
        list [measure poly] [measure polycont] [measure locali {-100 600 100 1600}] [measure viali]
        """, "{-175 -650 175 990} {-85 735 85 905} {-85 650 85 1500} none"),
    *fails("draw_row", "unknown_side", """
        set row [device_row r n {{single g s d}} down {s up d left}]
        draw_row $row 0 {{{{s 145 545}}} {800}} {{{{g -200 200}}} {-900}} {ring -1500 tap 1500}
        """, "row r: net d has side left, not up, down, ring or rail"),
    *fails("draw_row", "no_lane", "draw_row [single_row] 0 {{} {}} {{{{g -200 200}}} {-900}} {ring -1500 tap 1500}",
           "no lane for s at x = 345 nm"),
    *missing("draw_row", "draw_row [single_row] 0 {{{{s 145 545}}} {800}} {{{{g -200 200}}} {-900}}"),
    *garbled("draw_row", "draw_row [single_row] SIZE {{{{s 145 545}}} {800}} {{{{g -200 200}}} {-900}} "
             "{ring -1500 tap 1500}"),
]

# Check differential pairs
PAIRS = [
    *ok("pair_units", "orders", "list [pair_units 2 2] [pair_units 3 2] [pair_units 2 3] [pair_units 3 3]",
        "{{p 2} {n 2}} {{p 1} {n 2} {p 2}} {{n 1} {p 2} {n 2}} {{p 1} {n 2} {p 2} {n 1}}"),
    *ok("pair_units", "one_finger", "pair_units 1 1", "{p 1} {n 1}"),
    *fails("pair_units", "no_finger", "pair_units 0 2", "p fingers '0' is not a whole number of at least 1"),
    *missing("pair_units", "pair_units 2"),
    *garbled_count("pair_units", "pair_units 2 COUNT"),

    *ok("pair_elements", "even", "pair_elements {{p 2} {n 2}} {p {part left gate gp drain dp} "
        "n {part right gate gn drain dn}} c",
        "{region c} {gate gp left} {region dp} {gate gp left} {region c} {gate gn right} {region dn} "
        "{gate gn right} {region c}"),
    *ok("pair_elements", "odd", "pair_elements {{p 1} {n 2} {p 2}} {p {part left gate gp drain dp} "
        "n {part right gate gn drain dn}} c",
        "{region dp} {gate gp left} {region c} {gate gn right} {region dn} {gate gn right} {region c} "
        "{gate gp left} {region dp} {gate gp left} {region c}"),
    *fails("pair_elements", "three_fingers", "pair_elements {{p 3}} {p {part left gate gp drain dp}} c",
           "pair unit 'p 3' is not a side p or n with 1 or 2 fingers"),
    *fails("pair_elements", "unknown_side", "pair_elements {{q 2}} {p {part left gate gp drain dp}} c",
           "pair unit 'q 2' is not a side p or n with 1 or 2 fingers"),
    *fails("pair_elements", "word_count", "pair_elements {{p wide}} {p {part left gate gp drain dp}} c",
           "pair unit 'p wide' is not a side p or n with 1 or 2 fingers"),
    *fails("pair_elements", "no_drain", "pair_elements {{p 2}} {p {part left gate gp}} c",
           'key "drain" not known in dictionary'),
    *missing("pair_elements", "pair_elements {{p 2}} {p {part left gate gp drain dp}}"),

    *ok("pair_gate", "gate", "pair_gate {p {part left gate gp drain dp}} p", "gate gp left"),
    *fails("pair_gate", "unknown_side", "pair_gate {p {part left gate gp drain dp}} n", 'key "n" not known'),
    *missing("pair_gate", "pair_gate {p {part left gate gp drain dp}}"),

    *ok("pair_halves", "halves", "pair_halves {part left gate gp drain dp} {part right gate gn drain dn}",
        "p {part left gate gp drain dp} n {part right gate gn drain dn}"),
    *fails("pair_halves", "no_gate", "pair_halves {part left drain dp} {part right gate gn drain dn}",
           "pair half p has no gate"),
    *fails("pair_halves", "no_size", "pair_halves {part left gate gp drain dp} {part absent gate gn drain dn}",
           "part absent has no size"),
    *fails("pair_halves", "series_part", "pair_halves {part left gate gp drain dp} {part stacked gate gn drain dn}",
           "part stacked: a pair row draws one device per finger"),
    *missing("pair_halves", "pair_halves {part left gate gp drain dp}"),

    *ok("pair_row", "equal", "pair_row {part left gate gp drain dp} {part right gate gn drain dn} c",
        "{region c} {gate gp left} {region dp} {gate gp left} {region c} {break centre} {region c {}} "
        "{gate gn right} {region dn {}} {gate gn right} {region c {}}"),
    *ok("pair_row", "unequal", "pair_row {part odd gate gp drain dp} {part right gate gn drain dn} c",
        "{region dp} {gate gp odd} {region c} {break centre} {region c} {gate gn right} {region dn} "
        "{gate gn right} {region c}"),
    *fails("pair_row", "no_drain", "pair_row {part left gate gp} {part right gate gn drain dn} c",
           "pair half p has no drain"),
    *fails("pair_row", "no_size", "pair_row {part absent gate gp drain dp} {part right gate gn drain dn} c",
           "part absent has no size"),
    *fails("pair_row", "series_part", "pair_row {part stacked gate gp drain dp} {part right gate gn drain dn} c",
           "part stacked: a pair row draws one device per finger"),
    *fails("pair_row", "word_count", "set ::fingers(left) wide\n"
           "pair_row {part left gate gp drain dp} {part right gate gn drain dn} c", "'wide' is not a whole number"),
    *missing("pair_row", "pair_row {part left gate gp drain dp} {part right gate gn drain dn}"),

    *ok("centroid_units", "orders", "list [centroid_units 4] [centroid_units 6] [centroid_units 3]",
        "{{p 2} {n 2} {n 2} {p 2}} {{p 1} {n 2} {p 2} {n 2} {p 2} {n 2} {p 1}} {{p 1} {n 2} {p 2} {n 1}}"),
    *ok("centroid_units", "twelve", "centroid_units 12",
        "{p 2} {n 2} {n 2} {p 2} {p 2} {n 2} {n 2} {p 2} {p 2} {n 2} {n 2} {p 2}"),
    *ok("centroid_units", "two", "centroid_units 2", "{p 1} {n 2} {p 1}"),
    *fails("centroid_units", "no_finger", "centroid_units 0", "fingers '0' is not a whole number of at least 1"),
    *missing("centroid_units", "centroid_units"),
    *garbled_count("centroid_units", "centroid_units COUNT"),

    *ok("centroid_row", "even", "centroid_row {part left gate gp drain dp} {part right gate gn drain dn} c",
        "{region dp} {gate gp left} {region c} {gate gn right} {region dn {} centre} {gate gn right} {region c} "
        "{gate gp left} {region dp}"),
    *ok("centroid_row", "odd", "centroid_row {part odd gate gp drain dp} {part odd gate gn drain dn} c",
        "{region dp} {gate gp odd} {region c} {break centre} {region c {}} {gate gn odd} {region dn {}}"),
    *fails("centroid_row", "unequal", "centroid_row {part odd gate gp drain dp} {part right gate gn drain dn} c",
           "a common-centroid pair needs the same count on both sides"),
    *fails("centroid_row", "no_drain", "centroid_row {part left gate gp} {part right gate gn drain dn} c",
           "pair half p has no drain"),
    *fails("centroid_row", "series_part", "centroid_row {part stacked gate gp drain dp} "
           "{part stacked gate gn drain dn} c", "part stacked: a pair row draws one device per finger"),
    *missing("centroid_row", "centroid_row {part left gate gp drain dp} {part right gate gn drain dn}"),

    *ok("flank", "breaks", "flank {{region a} {gate g single} {region b}} {{region c} {gate h double} {region c}} "
        "{a A b B g G} {single single}",
        "{region a} {gate g single} {region b} break {region c} {gate h double} {region c} break {region B {}} "
        "{gate G single} {region A {}}"),
    *ok("flank", "shared", "flank {{region a} {gate g single} {region c}} {{region c} {gate h double} {region c}} "
        "{a A c c g G} {single single}",
        "{region a} {gate g single} {region c} {gate h double} {region c} {gate G single} {region A {}}"),
    *fails("flank", "no_partner", "flank {{region a}} {{region c}} {} {}", "net a has no partner in the mirror"),
    *missing("flank", "flank {{region a}} {{region c}} {a A}"),

    *ok("nest_pair", "even", "nest_pair {part left gate gp drain dp} {part right gate gn drain dn} c "
        "{{region x} {gate gx single} {region y}}",
        "{region dp} {gate gp left} {region c} {gate gn right} {region dn} break {region x} {gate gx single} "
        "{region y} break {region dn {}} {gate gn right} {region c {}} {gate gp left} {region dp {}}"),
    *ok("nest_pair", "odd", "nest_pair {part odd gate gp drain dp} {part odd gate gn drain dn} c "
        "{{region x} {gate gx single} {region y}}",
        "{region dp} {gate gp odd} {region c} break {region x} {gate gx single} {region y} break {region c {}} "
        "{gate gn odd} {region dn {}}"),
    *fails("nest_pair", "unequal", "nest_pair {part odd gate gp drain dp} {part right gate gn drain dn} c {{region x}}",
           "a nested pair needs the same count on both sides"),
    *fails("nest_pair", "no_gate", "nest_pair {part left drain dp} {part right gate gn drain dn} c {{region x}}",
           "pair half p is not a dict of part, gate and drain"),
    *fails("nest_pair", "word_count", "set ::fingers(left) wide\n"
           "nest_pair {part left gate gp drain dp} {part left gate gn drain dn} c {{region x}}",
           "'wide' is not a whole number"),
    *missing("nest_pair", "nest_pair {part left gate gp drain dp} {part right gate gn drain dn} c"),

    *ok("dummy_ends", "break", "dummy_ends {{region s} {gate g single} {region d}} VSS narrow single",
        "{region VSS} {gate VSS narrow} {region VSS} break {region s} {gate g single} {region d} break "
        "{region VSS} {gate VSS single} {region VSS}"),
    *ok("dummy_ends", "shared", "dummy_ends {{region VSS} {gate g single} {region VSS}} VSS single single",
        "{region VSS} {gate VSS single} {region VSS} {gate g single} {region VSS} {gate VSS single} {region VSS}"),
    *fails("dummy_ends", "no_size", "dummy_ends {{region s}} VSS absent single", "part absent has no size"),
    *fails("dummy_ends", "no_elements", "dummy_ends {} VSS single single", "a row without elements takes no dummies"),
    *missing("dummy_ends", "dummy_ends {{region s}} VSS single"),

    # Compare centroids of both orders
    # The alternating pair of pair_row puts each side's gates 0.97 um off the centre, and the common-centroid
    # pair puts both on it.
    *ok("gate_centroid", "alternating", "set row [pair_fixture]\n"
        "list [gate_centroid $row left gp] [gate_centroid $row right gn]", "-970.0 970.0"),
    *ok("gate_centroid", "common_centroid", """
        set row [fill_row pair n [place [centroid_row {part left gate gp drain dp} {part right gate gn drain dn} c]] \\
            down {c down dp up dn up}]
        list [gate_centroid $row left gp] [gate_centroid $row right gn] \\
            [lmap element [dict get $row elements] {if {[dict get $element kind] ne "gate"} continue
                dict get $element centre}]
        """, "0.0 0.0 {-1035 -345 345 1035}"),
    *fails("gate_centroid", "no_gate", "gate_centroid [pair_fixture] left gx", "row pair has no gate of left on gx"),
    *missing("gate_centroid", "gate_centroid [pair_fixture] left"),
]

# Check lanes and verticals
LANES = [
    *ok("pin_xs", "net", "set pins {{a 100} {b 200} {a -300}}\nlist [pin_xs $pins a] [pin_xs $pins c]",
        "{100 -300} {}"),
    *missing("pin_xs", "pin_xs {{a 100}}"),
    *garbled("pin_xs", "pin_xs {{a SIZE}} a"),

    *ok("span", "overhang", "span a {100 -300}", "a -500 300"),
    *fails("span", "no_place", "span a {}", 'not enough arguments to math function "min"'),
    *missing("span", "span a"),
    *garbled("span", "span a {100 SIZE}"),

    *ok("net_segments", "lane", "net_segments a {{a -1000} {a 1000} {b 0}} lane", "{a -1200 1200}"),
    *ok("net_segments", "split", "net_segments a {{a -1000} {a 1000}} split", "{a -1200 -800} {a 800 1200}"),
    *ok("net_segments", "split_at_spacing", "net_segments a {{a -270} {a 270}} split", "{a -470 -70} {a 70 470}"),
    *ok("net_segments", "split_too_close", "net_segments a {{a -265} {a 265}} split", "{a -465 465}"),
    *ok("net_segments", "ring", "set ::ring(outer) 5000\nnet_segments a {{a -1000} {a 1000}} ring",
        "{a -5000 -800} {a 800 5000}"),
    *ok("net_segments", "vertical", "set ::vertical(a) {1500}\nnet_segments a {{a -1000}} lane", "{a -1200 1700}"),
    *ok("net_segments", "no_pin", "net_segments c {{a 0}} lane", ""),
    *fails("net_segments", "unknown_mode", "net_segments a {{a 0}} wide", "lane mode wide is not lane, split or ring"),
    *missing("net_segments", "net_segments a {{a 0}}"),
    *garbled("net_segments", "net_segments a {{a SIZE}} lane"),

    *ok("twist_lanes", "pair", "twist_lanes {{dp -970} {dn 970}} dp dn dp",
        "{{dp -1170 -300} {dn -160 1170}} {{dn -530 160} {dp 300 700}}"),
    *ok("twist_lanes", "nearest_pin", "twist_lanes {{a -445} {b 445}} a b a",
        "{{a -700 -300} {b -160 645}} {{b -530 160} {a 300 700}}"),
    *ok("twist_lanes", "centre_pin_of_other_net", "twist_lanes {{a -1000} {b 0}} a b a",
        "{{a -1200 -300} {b -160 530}} {{b -530 160} {a 300 700}}"),
    *fails("twist_lanes", "pin_near_centre", "twist_lanes {{a -440} {b 445}} a b a",
           "net a has a pin at x = -440 nm, too near the centre to swap lanes"),
    *fails("twist_lanes", "unknown_bridge", "twist_lanes {{a -1000} {b 1000}} a b c", "twist bridge c is neither a nor b"),
    *missing("twist_lanes", "twist_lanes {{a -1000} {b 1000}} a b"),
    *garbled("twist_lanes", "twist_lanes {{a SIZE} {b 1000}} a b a"),

    *ok("check_lane", "at_spacing", "check_lane {{b 240 400} {a 0 100}}\nreturn clear", "clear"),
    *fails("check_lane", "under_spacing", "check_lane {{a 0 100} {b 235 400}}", "lane segments of a and b overlap"),
    *missing("check_lane", "check_lane"),
    *garbled("check_lane", "check_lane {{a 0 SIZE} {b 1000 1200}}"),

    *ok("pack_segments", "first_fit", "pack_segments {{a 0 100} {b 240 400} {c 50 200}}",
        "{{a 0 100} {b 240 400}} {{c 50 200}}"),
    *ok("pack_segments", "under_spacing", "pack_segments {{a 0 100} {b 235 400}}", "{{a 0 100}} {{b 235 400}}"),
    *missing("pack_segments", "pack_segments"),
    *garbled("pack_segments", "pack_segments {{a 0 SIZE} {b 1000 1200}}"),

    *ok("lane_plan", "lane_and_split", "lane_plan [device_row r n {{double g s d}} up {s down d down}] down "
        "{{lane d} {split s}}", "lanes {{{d -200 200}} {{s -890 -490} {s 490 890}}} twists {}"),
    *ok("lane_plan", "empty_lane", "lane_plan [device_row r n {{double g s d}} up {s down d down}] down "
        "{{lane d} {lane} {lane s}}", "lanes {{{d -200 200}} {} {{s -890 890}}} twists {}"),
    *ok("lane_plan", "pack", "lane_plan [device_row r n {{double g s d}} up {s down d down}] down {{pack s d}}",
        "lanes {{{s -890 890}} {{d -200 200}}} twists {}"),
    *ok("lane_plan", "twist", "lane_plan [pair_fixture] up {{twist dp dn dp}}",
        "lanes {{{dp -1170 -300} {dn -160 1170}} {{dn -530 160} {dp 300 700}}} twists {{0 dp dn dp}}"),
    *fails("lane_plan", "unknown_mode", "lane_plan [device_row r n {{double g s d}} up {s down d down}] down "
           "{{wide d}}", "lane spec 'wide d' is of no known mode"),
    *fails("lane_plan", "unplanned_net", "lane_plan [device_row r n {{double g s d}} up {s down d down}] down "
           "{{lane d}}", "row r has no lane for net s on its down side"),
    *fails("lane_plan", "short_twist", "lane_plan [pair_fixture] up {{twist dp dn}}",
           "twist spec 'twist dp dn' is not {twist A B BRIDGE}"),
    *fails("lane_plan", "unknown_side", "lane_plan [pair_fixture] left {{lane dp}}",
           "side left is not up, down, ring or rail"),
    *missing("lane_plan", "lane_plan [pair_fixture] up"),

    *ok("lane_heights", "both_ways", "list [lane_heights 1000 1 3 1] [lane_heights 0 -1 2 0] [lane_heights 0 1 0 0]",
        "{800 1320 1720} {-320 -720} {}"),
    *fails("lane_heights", "no_direction", "lane_heights 0 0 1 0", "lane direction 0 is neither 1 nor -1"),
    *missing("lane_heights", "lane_heights 0 1 1"),
    *garbled("lane_heights", "lane_heights SIZE 1 1 0"),
    *garbled_count("lane_heights", "lane_heights 0 1 COUNT 0"),

    *ok("side_reach", "limits", "list [side_reach 3 1] [side_reach 2 1] [side_reach 1 1] [side_reach 0 0]",
        "890 490 150 150"),
    *missing("side_reach", "side_reach 1"),
    *garbled_count("side_reach", "side_reach COUNT 0"),

    *ok("lane_at", "ends", """
        set lanes {{{a -200 200}} {{b -500 500} {a 600 900}}}
        set heights {100 500}
        list [lane_at $lanes $heights a 0] [lane_at $lanes $heights a 700] [lane_at $lanes $heights a 200] \\
            [lane_at $lanes $heights b -500]
        """, "100 500 100 500"),
    *fails("lane_at", "past_end", "lane_at {{{a -200 200}}} {100} a 205", "no lane for a at x = 205 nm"),
    *fails("lane_at", "unknown_net", "lane_at {{{a -200 200}}} {100} c 0", "no lane for c at x = 0 nm"),
    *missing("lane_at", "lane_at {{{a -200 200}}} {100} a"),
    *garbled("lane_at", "lane_at {{{a -200 200}}} {100} a SIZE"),

    *ok("draw_lanes", "via", """
        set ::vertical(a) {300}
        draw_lanes {lanes {{{a -1000 1000}}} twists {}} {500}
        list [measure metal1] [measure via1] $::via_heights(a,300)
        """, "{-1000 370 1000 630} {170 370 430 630} 500"),
    *ok("draw_lanes", "via_at_end", """
        set ::vertical(a) {1000 995}
        draw_lanes {lanes {{{a -1000 1000}}} twists {}} {500}
        list [measure via1] [array names ::via_heights]
        """, "{865 370 1125 630} a,995"),
    *ok("draw_lanes", "twist", """
        draw_lanes [dict create lanes [twist_lanes {{dp -970} {dn 970}} dp dn dp] twists {{0 dp dn dp}}] {0 400}
        list [measure metal1] [measure metal1 {-295 -1000 -165 1000}] [measure via1] [measure metal2]
        """, "{-1170 -130 1170 530} {-295 270 -165 530} {-630 -130 630 530} {-630 -160 630 560}"),
    *fails("draw_lanes", "no_height", "draw_lanes {lanes {{{a 0 100}}} twists {}} {}", "1 lanes have 0 heights"),
    *missing("draw_lanes", "draw_lanes {lanes {{{a 0 100}}} twists {}}"),
    *garbled("draw_lanes", "draw_lanes {lanes {{{a -1000 1000}}} twists {}} {SIZE}", word="non-numeric string",
             um="'-129.65' is not a whole number of nm", grid="222 nm is off the 5 nm grid"),

    *ok("draw_verticals", "span", "set ::via_heights(a,300) {500 -500}\ndraw_verticals\nmeasure metal2",
        "170 -700 430 700"),
    *ok("draw_verticals", "none", "draw_verticals\nmeasure metal2", "none"),
    *fails("draw_verticals", "extra_argument", "draw_verticals 5", MISSING),
    *garbled("draw_verticals", "set ::via_heights(a,300) {500 SIZE}\ndraw_verticals",
             word='expected floating-point number but got "wide"', um="'-199.65' is not a whole number of nm",
             grid="152 nm is off the 5 nm grid"),

    *ok("place_verticals", "partners", """
        set last [place_verticals 1000 {a b} {a A}]
        list $last $::vertical(a) $::vertical(A) $::vertical(b) [info exists ::vertical(B)]
        """, "1400 -1000 1000 -1400 0"),
    *ok("place_verticals", "no_net", "place_verticals 1000 {}", "1000"),
    *fails("place_verticals", "odd_partners", "place_verticals 1000 {a} {a A b}",
           "vertical partners 'a A b' are not a dict of NET PARTNER"),
    *missing("place_verticals", "place_verticals 1000"),
    *garbled("place_verticals", "place_verticals SIZE {a}"),

    *ok("spread_verticals", "crowd", """
        set widest [spread_verticals {{a 1000} {b 1100} {c -300}} 800]
        list $widest $::vertical(a) $::vertical(b) $::vertical(c)
        """, "1400 1000 1400 -800"),
    *ok("spread_verticals", "pitch", """
        spread_verticals {{a 1003} {b 1395} {c -1000} {d -1400}} 800
        list $::vertical(a) $::vertical(b) $::vertical(c) $::vertical(d)
        """, "1000 1400 -1000 -1400"),
    *fails("spread_verticals", "not_a_wish", "spread_verticals {{a}} 800", "vertical wish 'a' is not {NET X}"),
    *fails("spread_verticals", "wish_in_um", "spread_verticals {{a 0.35}} 800",
           "vertical wish for a at '0.35' is not a whole number of nm"),
    *fails("spread_verticals", "no_keepout", "spread_verticals {{a 1000}} 0", "vertical keep-out 0 nm is not positive"),
    *missing("spread_verticals", "spread_verticals {{a 1000}}"),
    *garbled("spread_verticals", "spread_verticals {{a 1000}} SIZE"),
]

# Check the row stack
STACK = [
    *ok("lane_fit", "sides", """
        set row {name r gate_side down low -500 high 500}
        list [lane_fit $row up 5] [lane_fit $row up 1] [lane_fit $row down 5]
        """, "2 1 0"),
    *ok("lane_fit", "limit", "list [lane_fit {name r gate_side down low -200 high 200} up 3] "
        "[lane_fit {name r gate_side down low -195 high 200} up 3]", "1 0"),
    *fails("lane_fit", "unknown_side", "lane_fit {name r gate_side down low -500 high 500} left 1",
           "row r: side left is neither up nor down"),
    *missing("lane_fit", "lane_fit {name r gate_side down low -500 high 500} up"),
    *garbled_count("lane_fit", "lane_fit {name r gate_side down low -500 high 500} up COUNT"),

    *ok("stack_rows", "two_rows", """
        set row {gate_side down low -500 high 500}
        set plan {lanes {{{a 0 100}}} twists {}}
        stack_rows {A B} [list A $row B $row] [list A,up $plan A,down $plan B,up $plan B,down $plan] 0
        """, "centre {A 990 B 2850} heights {A,down 170 A,up 1290 B,down 2030 B,up 3150} top 3500"),
    *ok("stack_rows", "row_spacing", """
        set row {gate_side down low -500 high 500}
        set plan {lanes {} twists {}}
        set stack [stack_rows {A B} [list A $row B $row] [list A,up $plan A,down $plan B,up $plan B,down $plan] 0]
        list [dict get $stack centre] [dict get $stack top]
        """, "{A 650 B 2410} 3060"),
    *fails("stack_rows", "no_plan", """
        set row {gate_side down low -500 high 500}
        set plan {lanes {} twists {}}
        stack_rows {A B} [list A $row B $row] [list A,up $plan A,down $plan B,down $plan] 0
        """, 'key "B,up" not known in dictionary'),
    *missing("stack_rows", "stack_rows {A} {A {gate_side down low -500 high 500}} {}"),
    *garbled("stack_rows", """
        set row {gate_side down low -500 high 500}
        set plan {lanes {} twists {}}
        stack_rows {A} [list A $row] [list A,up $plan A,down $plan] SIZE
        """),

    *ok("join_plate", "plate", """
        set below {lanes {{{x 0 100}} {{p -500 300}}} twists {}}
        set above {lanes {{{p -300 600}}} twists {}}
        set plate [join_plate below above]
        list $plate [dict get $below lanes] [dict get $above lanes]
        """, "{p -500 600} {{{x 0 100}} {{p -500 600}}} {{{p -500 600}}}"),
    *fails("join_plate", "two_segments", """
        set below {lanes {{{p -500 300}}} twists {}}
        set above {lanes {{{p -300 0} {q 200 600}}} twists {}}
        join_plate below above
        """, "a plate joins two lanes of one segment each"),
    *fails("join_plate", "other_net", """
        set below {lanes {{{p -500 300}}} twists {}}
        set above {lanes {{{q -300 600}}} twists {}}
        join_plate below above
        """, "a plate cannot join p to q"),
    *fails("join_plate", "no_plan", "set below {lanes {{{p -500 300}}} twists {}}\njoin_plate below absent",
           'can\'t read "above": no such variable'),
    *missing("join_plate", "join_plate below"),

    *ok("draw_plate", "plate", "draw_plate {p -500 600} 1000 2000\nmeasure metal1", "-500 870 600 2130"),
    *missing("draw_plate", "draw_plate {p -500 600} 1000"),
    *garbled("draw_plate", "draw_plate {p -500 600} SIZE 2000", word="non-numeric string",
             um="'-129.65' is not a whole number of nm", grid="222 nm is off the 5 nm grid"),
]

# Check taps and the ring
TAPS = [
    *ok("size_ring", "rows", """
        set outer [size_ring 1000 [list [single_row] [top_row]]]
        list $outer $::ring(inner) $::ring(outer)
        """, "1710 1300 1710"),
    *ok("size_ring", "least", "size_ring 2000 [list [single_row]]", "2410"),
    *missing("size_ring", "size_ring 1000"),
    *garbled("size_ring", "size_ring SIZE [list [single_row]]"),

    *ok("draw_tap", "strip", """
        draw_tap psubdiff psubdiffcont 0 0 1000 410
        list [measure psubdiff] [measure psubdiffcont] [measure locali] [measure metal1] [measure viali]
        """, "{0 0 1000 410} {120 120 880 290} {0 0 1000 410} {0 0 1000 410} {120 120 880 290}"),
    *ok("draw_tap", "narrowest", "draw_tap nsubdiff nsubdiffcont 0 0 1000 245\nmeasure nsubdiffcont",
        "120 120 880 125"),
    *fails("draw_tap", "too_narrow", "draw_tap nsubdiff nsubdiffcont 0 0 1000 240",
           "nsubdiffcont box 120 120 880 120 has no area"),
    *fails("draw_tap", "unknown_layer", "draw_tap psubdif psubdiffcont 0 0 1000 410",
           "layer psubdif is not a layer of the technology"),
    *missing("draw_tap", "draw_tap psubdiff psubdiffcont 0 0 1000"),
    *garbled("draw_tap", "draw_tap psubdiff psubdiffcont 0 0 1000 SIZE"),

    *ok("draw_well_tap", "well", """
        set top [draw_well_tap [top_row] 0 1000]
        list $top [measure nwell] [measure nsubdiff] [measure nsubdiffcont]
        """, "1710 {-790 -800 790 1710} {-490 1000 490 1410} {-370 1120 370 1290}"),
    *missing("draw_well_tap", "draw_well_tap [top_row] 0"),
    *garbled("draw_well_tap", "draw_well_tap [top_row] 0 SIZE"),

    *ok("draw_ring", "ring", """
        set ::ring(inner) 1300
        set ::ring(outer) 1710
        draw_ring 0 2000
        list [measure psubdiff] [measure psubdiff {-1295 415 1295 1585}] [measure psubdiffcont] [measure metal1]
        """, "{-1710 0 1710 2000} none {-1590 120 1590 1880} {-1710 0 1710 2000}"),
    *ok("draw_ring", "lowest", "set ::ring(inner) 1300\nset ::ring(outer) 1710\ndraw_ring 0 820\nmeasure psubdiff",
        "-1710 0 1710 820"),
    *fails("draw_ring", "too_low", "set ::ring(inner) 1300\nset ::ring(outer) 1710\ndraw_ring 0 815",
           "ring from 0 to 815 nm leaves no room inside"),
    *fails("draw_ring", "not_sized", "draw_ring 0 2000", "the ring is not sized"),
    *missing("draw_ring", "draw_ring 0"),
    *garbled("draw_ring", "set ::ring(inner) 1300\nset ::ring(outer) 1710\ndraw_ring 0 SIZE"),

    *ok("draw_ring_arms", "arms", """
        set ::ring(outer) 1710
        draw_ring_arms [single_row] 0
        list [measure psubdiff {-2000 -1000 0 1000}] [measure psubdiffcont] [measure locali]
        """, "{-1710 -500 -890 500} {-1180 -380 1180 380} {-1710 -500 1710 500}"),
    *ok("draw_ring_arms", "under_latchup", """
        set ::ring(outer) 16000
        draw_ring_arms {name wide x0 -14595 x1 14595 low -500 high 500} 0
        measure psubdiff {0 -1000 20000 1000}
        """, "14995 -500 16000 500"),
    *fails("draw_ring_arms", "at_latchup", "set ::ring(outer) 16000\n"
           "draw_ring_arms {name wide x0 -14600 x1 14600 low -500 high 500} 0",
           "row wide reaches 15.0 um from its substrate tap"),
    *ok("draw_ring_arms", "over_floor", """
        set ::ring(outer) 16000
        draw_ring_arms {name wide x0 -14600 x1 14600 low -500 high 500} 14000 -495
        measure psubdiff {0 13000 20000 15000}
        """, "15000 13500 16000 14500"),
    *fails("draw_ring_arms", "above_floor", "set ::ring(outer) 16000\n"
           "draw_ring_arms {name wide x0 -14600 x1 14600 low -500 high 500} 14000 -500",
           "row wide reaches 15.0 um from its substrate tap"),
    *fails("draw_ring_arms", "not_sized", "draw_ring_arms [single_row] 0", 'can\'t read "ring(outer)"'),
    *missing("draw_ring_arms", "draw_ring_arms [single_row]"),
    *garbled("draw_ring_arms", "set ::ring(outer) 1710\ndraw_ring_arms [single_row] SIZE"),
]

# Check ports and cells
CELLS = [
    *ok("label_port", "label", """
        label_port B metal1 1000 500
        findlabel B
        set area [box_nm]
        select area labels
        list $area [port B index] [lindex [what -list] 1 0 1]
        """, "{950 450 1050 550} 2 metal1"),
    *ok("label_port", "top_metal", "label_port A metal3 0 0\nport A index", "1"),
    *fails("label_port", "not_a_metal", "label_port B poly 0 0", "port B: poly is not a metal"),
    *fails("label_port", "unknown_port", "label_port C metal1 0 0", "port C is not in the port order"),
    *missing("label_port", "label_port B metal1 0"),
    *garbled("label_port", "label_port B metal1 SIZE 0"),

    *ok("start_cell", "empty", """
        rect metal1 0 0 1000 1000
        start_cell $::cell -2000 -2000 2000 2000
        set area [box_nm]
        list $area [measure metal1] [expr {[cellname list self] eq $::cell}]
        """, "{-2000 -2000 2000 2000} none 1"),
    *ok("start_cell", "clears_outside_its_box", """
        rect metal1 50000 50000 51000 51000
        start_cell $::cell 0 0 1000 1000
        measure metal1
        """, "none"),
    *fails("start_cell", "saved_copy", """
        set file [open [file join [pwd] saved.mag] w]
        puts $file "magic"
        close $file
        catch {start_cell saved 0 0 1000 1000} message
        file delete [file join [pwd] saved.mag]
        error $message
        """, "a saved saved.mag lies in"),
    *missing("start_cell", "start_cell probe 0 0 1000"),
    *garbled("start_cell", "start_cell probe 0 0 SIZE 1000", word="cell corner 'wide' is not a whole number of nm"),

    *ok("write_cell", "gds", """
        set ::env(GDS) [file join $::work_folder written.gds]
        rect metal1 0 0 1000 500
        set lines [printed {write_cell written 1000 500}]
        read_back $::env(GDS)
        list [string map [list $::env(GDS) GDS] [lsearch -inline -glob $lines written:*]] [measure metal1]
        """, "{written: wrote GDS, 1.00 um by 0.50 um} {0 0 1000 500}"),
    *fails("write_cell", "zero_width", "write_cell written 0 500", "cell width 0 nm is not positive"),
    *fails("write_cell", "no_gds_variable", "unset ::env(GDS)\nwrite_cell written 1000 500", "no such variable"),
    *missing("write_cell", "write_cell written 1000"),
    *garbled("write_cell", "write_cell written SIZE 500"),

    *ok("run_cell", "body", "set status [exit_status {run_cell probe {set ::ran yes}}]\nlist $status $::ran", "0 yes"),
    *fails("run_cell", "broken_body", "run_cell probe {error broken}", "exit 1"),
    *fails("run_cell", "unknown_command", "run_cell probe {draw_nothing}", "exit 1"),
    *missing("run_cell", "run_cell probe"),
]

# Assemble cells and label their ports
ASSEMBLY = [
    *ok("assemble_cell", "two_rows", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        set cell [assemble_cell $::cell {low high} $rows $plans {}]
        list [dict get $cell height] [dict get $cell rails] [dict get $cell centre] [measure psubdiff] [measure nwell]
        """, "5850 {ring 205 tap 4635} {low 1700 high 3560} {-1710 0 1710 5850} {-790 2760 790 5140}"),
    *fails("assemble_cell", "n_row_on_top", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        assemble_cell $::cell {high low} $rows $plans {}
        """, "the top row low is not the PMOS row under the n tap"),
    *fails("assemble_cell", "ring_not_sized", """
        lassign [two_rows] rows plans
        assemble_cell $::cell {low high} $rows $plans {}
        """, "the ring is not sized"),
    *fails("assemble_cell", "side_without_plan", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        assemble_cell $::cell {low high} $rows [dict remove $plans low,up] {}
        """, 'key "low,up" not known in dictionary'),
    *missing("assemble_cell", "assemble_cell $::cell {low high} {} {}"),

    # Pad a cell by 1.15 um
    # The PMOS row, its tap and its well rise by the padding, and the NMOS row stays on the ring.
    *ok("assemble_cell", "padded", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        set cell [assemble_cell $::cell {low high} $rows $plans {} 7000]
        list [dict get $cell height] [dict get $cell least] [dict get $cell rails] [dict get $cell centre] \\
            [measure psubdiff] [measure nwell]
        """, "7000 5850 {ring 205 tap 5785} {low 1700 high 4710} {-1710 0 1710 7000} {-790 3910 790 6290}"),
    *ok("assemble_cell", "least_height", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        set cell [assemble_cell $::cell {low high} $rows $plans {} 5850]
        list [dict get $cell height] [dict get $cell centre]
        """, "5850 {low 1700 high 3560}"),
    *fails("assemble_cell", "too_low", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        assemble_cell $::cell {low high} $rows $plans {} 5845
        """, "needs 5.85 um, more than its height of 5.84 um"),
    *garbled("assemble_cell", """
        lassign [two_rows] rows plans
        size_ring 1000 [dict values $rows]
        assemble_cell $::cell {low high} $rows $plans {} SIZE
        """),

    *ok("lane_port", "first_segment", """
        lane_port A {lanes {{{B -900 -600} {A -500 500}} {{A 700 900}}} twists {}} {1000 1400}
        findlabel A
        list [box_nm] [port A index]
        """, "{-450 950 -350 1050} 1"),
    *fails("lane_port", "no_lane", "lane_port A {lanes {{{B -500 500}}} twists {}} {1000}", "net A has no lane to label"),
    *missing("lane_port", "lane_port A {lanes {} twists {}}"),
    *garbled("lane_port", "lane_port A {lanes {{{A -500 500}}} twists {}} {SIZE}", word="port A y 'wide'",
             um="port A y '0.35'", grid="port A y 352 nm is off the 5 nm grid"),

    *ok("vertical_port", "high_end", """
        set ::vertical(A) {300 -300}
        set ::via_heights(A,300) {2000 1000 1500}
        vertical_port A high
        findlabel A
        box_nm
        """, "250 1950 350 2050"),
    *ok("vertical_port", "low_end", """
        set ::vertical(B) {300}
        set ::via_heights(B,300) {2000 1000}
        vertical_port B low
        findlabel B
        box_nm
        """, "250 950 350 1050"),
    *fails("vertical_port", "no_vertical", "vertical_port A high", "net A has no vertical to label"),
    *fails("vertical_port", "no_via", "set ::vertical(A) {300}\nvertical_port A high",
           "the vertical of A at x = 300 nm meets no lane"),
    *fails("vertical_port", "unknown_end", "set ::vertical(A) {300}\nvertical_port A middle",
           "vertical end middle is neither low nor high"),
    *missing("vertical_port", "vertical_port A"),
    *garbled("vertical_port", "set ::vertical(A) {300}\nset ::via_heights(A,300) {1000 SIZE}\nvertical_port A high",
             word="via height of A 'wide'", um="via height of A '0.35'", grid="via height of A 352 nm is off"),

    *ok("pin_centre", "both_rows", "pin_centre [list [single_row] [top_row]] s", "345"),
    *ok("pin_centre", "pair_drain", "pin_centre [list [pair_fixture]] dp", "-970"),
    *ok("pin_centre", "two_fingers", "pin_centre [list [device_row r n {{double g s d}} up {s down d down}]] s", "0"),
    *fails("pin_centre", "no_pin", "pin_centre [list [single_row] [top_row]] d", "net d has no pin in the rows given"),
    *missing("pin_centre", "pin_centre [list [single_row]]"),
    *fails("pin_centre", "garbled_row", "pin_centre {{name broken}} s", 'key "elements" not known in dictionary'),
]

CASES = RULES + SIZES + ROWS + PAIRS + LANES + STACK + TAPS + CELLS + ASSEMBLY


@dataclass
class Session:
    results: dict
    log: str
    returncode: int
    finished: bool


def driver_text(work):
    lines = [
        f"set library {{{LIBRARY / 'lib.tcl'}}}",
        f"set work_folder {{{work}}}",
        f"set results_path {{{work / 'results.txt'}}}",
        f"source {{{HARNESS}}}",
    ]
    for case in CASES:
        lines.append(f"case {{{case.name}}} {{{case.script}}}")
    lines.append("finish")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="session")
def session(tmp_path_factory):
    # Check the tool, the kit and the cases
    assert shutil.which(MAGIC), f"Magic ({MAGIC}) is not on the PATH"
    assert MAGICRC.is_file(), f"the sky130A kit has no Magic start-up file at {MAGICRC}"
    names = [case.name for case in CASES]
    assert len(names) == len(set(names)), "two cases share a name"

    # Run every case in one Magic session
    work = tmp_path_factory.mktemp("layout_library")
    driver = work / "driver.tcl"
    driver.write_text(driver_text(work))
    start = time.monotonic()
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(driver)]
    try:
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic did not finish the cases in {TIMEOUT} s; see {work}")
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (work / "magic.log").write_text(log)

    # Parse the results
    results = {}
    finished = False
    path = work / "results.txt"
    assert path.is_file(), f"Magic wrote no results:\n{log[-3000:]}"
    for line in path.read_text().splitlines():
        if line == "session done":
            finished = True
            continue
        match = re.fullmatch(r"case (\S+) (ok|error) ?(.*)", line)
        assert match, f"unparsed result line: {line!r}"
        assert match[1] not in results, f"case {match[1]} reported twice"
        results[match[1]] = (match[2], match[3])
    print(f"layout library: {len(results)} of {len(CASES)} cases in one Magic session, {seconds:.1f} s")
    return Session(results, log, result.returncode, finished)


def test_session_ran_to_its_end(session):
    print("layout library: Magic session")
    assert session.finished, f"the driver stopped before its end:\n{session.log[-3000:]}"
    assert session.returncode == 0, session.log[-3000:]
    assert set(session.results) == {case.name for case in CASES}


def test_every_procedure_has_cases():
    print("layout library: a case for every procedure")
    procedures = set()
    for path in LIBRARY.glob("*.tcl"):
        procedures |= set(re.findall(r"^proc (\w+)", path.read_text(), re.MULTILINE))
    assert procedures == {case.procedure for case in CASES}
    for procedure in procedures:
        cases = [case for case in CASES if case.procedure == procedure]
        assert any(case.error is None for case in cases), f"{procedure} has no case that passes"
        assert any(case.error == MISSING for case in cases), f"{procedure} has no case of a missing argument"
        assert any(case.error not in (None, MISSING) for case in cases), f"{procedure} has no case of a garbled input"


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_procedure(session, case):
    print(f"layout library: {case.name}")
    assert case.name in session.results, f"Magic reported nothing for {case.name}"
    status, values = session.results[case.name]
    if case.error is None:
        assert status == "ok", f"{case.name} failed: {values}"
        assert values == case.values
    else:
        assert status == "error", f"{case.name} passed with '{values}'"
        assert case.error in values
