# tiara-null datasheet

package require csv
package require json

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build]
    variable doc [file join $root doc]
    variable fold [expr {1.0 + 1.0 / 4.3}]
    variable terminal ""
}

source [file join $sheet::root meas spectrum.tcl]
source [file join $sheet::root doc runs.tcl]

# Input checks and plain readers

proc sheet::fail {text} {
    puts stderr "datasheet: $text"
    exit 1
}

proc sheet::progress {text} {
    puts "datasheet: $text"
    flush stdout
}

# Return a path relative to the project's root where it lies inside
proc sheet::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc sheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read [shown_path $path]"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail "[shown_path $path] is empty"
    }
    return $text
}

# Return the date of a run from the time its file was written
proc sheet::stamp {path} {
    if {![file exists $path]} {
        fail "cannot read [shown_path $path]"
    }
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

proc sheet::record_stamp {record} {
    return [clock format [dict get $record time] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# Return a signoff report as a dict, with its verdict
proc sheet::read_report {path} {
    if {[catch {json::json2dict [read_text $path]} report] || ![dict exists $report verdict]} {
        fail "[shown_path $path] is no signoff report with a verdict"
    }
    return $report
}

# Return the 'name = value' figures of a bench log as a dict, the last value of each name
proc sheet::figures {path} {
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![meas::finite $value]} {
                fail "[shown_path $path] prints $name as '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc sheet::figure {path name} {
    set figures [figures $path]
    if {![dict exists $figures $name]} {
        fail "[shown_path $path] prints no $name"
    }
    return [dict get $figures $name]
}

proc sheet::code_figure {path name} {
    set value [figure $path $name]
    if {![regexp {^\d+(\.0*)?$} $value] || $value > 15} {
        fail "[shown_path $path] prints $name as '$value', which is no RF2 code"
    }
    return [expr {int($value)}]
}

# Return the rows of a numeric table with at least some columns, skipping '#' lines
proc sheet::read_table {path columns} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            fail "[shown_path $path] line $number holds [llength $fields] columns, expected $columns"
        }
        foreach field $fields {
            if {![meas::finite $field]} {
                fail "[shown_path $path] line $number holds a non-number '$field'"
            }
        }
        lappend rows [lrange $fields 0 [expr {$columns - 1}]]
    }
    if {[llength $rows] < 2} {
        fail "[shown_path $path] holds [llength $rows] rows of data, too few to plot"
    }
    return $rows
}

# Configuration

# Return a TOML value: a string, a list of strings or numbers, or a bare word
proc sheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> body]} {
        set items {}
        foreach {whole quoted bare} [regexp -all -inline {"((?:[^"\\]|\\.)*)"|([^,\s"]+)} $body] {
            lappend items [expr {$bare ne "" ? $bare : [subst -nocommands -novariables $quoted]}]
        }
        return $items
    }
    regsub {\s*#.*$} $text {} text
    return $text
}

# Return the arrays of tables ([[corner]], [[spec]], ...) of a configuration and its includes, as a dict
# of lists of dicts; every entry also holds the file it came from as 'file'
proc sheet::read_config {path} {
    variable root
    set tables {}
    set current ""
    set entry {}
    set pending ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # multi-line arrays are joined first
        if {[regexp {^[\w.-]+\s*=\s*\[} $line] && ![regexp {\]\s*(#.*)?$} $line]} {
            set pending $line
            continue
        }

        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            if {$current ne ""} {
                dict lappend tables $current $entry
            }
            set current [expr {[string match {\[\[*} $line] ? $name : ""}]
            set entry [dict create file [shown_path $path]]
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "[shown_path $path]: cannot read the line '$line'"
        }
        if {$key eq "include" && $current eq "" && [dict size $entry] == 0} {
            foreach included [toml_value $value] {
                dict for {name entries} [read_config [file join $root $included]] {
                    dict lappend tables $name {*}$entries
                }
            }
        } elseif {$current ne ""} {
            dict set entry $key [toml_value $value]
        }
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    return $tables
}

proc sheet::field {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

# Numbers and words

proc sheet::minus {text} {
    return [string map {- −} $text]
}

proc sheet::shown {value unit} {
    if {$unit eq "code"} {
        return [format %d [expr {round($value)}]]
    }
    set digits [expr {$unit in {deg dBm} || abs($value) >= 100 ? 1 : 2}]
    return [minus [format %.${digits}f $value]]
}

proc sheet::unit_text {unit} {
    switch -- $unit {
        deg {return °}
        code - "" {return ""}
        default {return " $unit"}
    }
}

proc sheet::limit_text {row} {
    set low [field $row min]
    set high [field $row max]
    set unit [unit_text [field $row unit]]
    if {$low ne "" && $high ne ""} {
        return "[minus [format %g $low]] to [minus [format %g $high]]$unit"
    }
    if {$low ne ""} {
        return "≥ [minus [format %g $low]]$unit"
    }
    return "≤ [minus [format %g $high]]$unit"
}

# Return how far a value lies inside its row's limits, negative when it misses
proc sheet::margin {row value} {
    set margins {}
    if {[field $row min] ne ""} {
        lappend margins [expr {$value - [field $row min]}]
    }
    if {[field $row max] ne ""} {
        lappend margins [expr {[field $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Return the words of a row's 'about' up to its first comma, semicolon or bracket
proc sheet::short_about {row} {
    set about [field $row about [field $row name]]
    regexp {^[^,;(]+} $about about
    set about [string trim $about]
    if {[string is lower [string index $about 1]]} {
        set about [string tolower [string index $about 0]][string range $about 1 end]
    }
    return $about
}

# Signoff run of the receiver

# Return the values of values.csv as a dict of row name to a list of {where value netlist}
proc sheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        fail "[shown_path $path] does not begin with row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![meas::finite $value]} {
            fail "[shown_path $path] gives $row at $where the non-number '$value'"
        }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

# Return the status column of table.md as a dict keyed by its first column
# Tell whether signoff/pending lists a row of the receiver's configuration
proc sheet::pending {name} {
    variable root
    foreach line [split [read_text [file join $root signoff pending]] \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq "tiara:spec:$name"} {
            return 1
        }
    }
    return 0
}

proc sheet::read_status {path} {
    set status {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 2 end] {
        set cells [lmap cell [regexp -all -inline {(?:[^|\\]|\\.)+} $line] {string map {\\| |} [string trim $cell]}]
        if {[llength $cells] != 8} {
            fail "[shown_path $path] holds a row of [llength $cells] columns: '$line'"
        }
        dict set status [lindex $cells 0] [lindex $cells 7]
    }
    return $status
}

# Return the run folder of a bench at a point such as 'tt' or 'tt sample 3'
proc sheet::run_folder {spec bench where} {
    return [file join $spec $bench [regsub -all {[^\w.+-]} $where _]]
}

# Return what a row was simulated on: the model, the extracted slice, or schematics alone
proc sheet::view_of {spec row where netlist} {
    set figure [field $row figure]
    if {[string match model.* $figure]} {
        return model
    }
    if {$netlist eq "layout"} {
        return extracted
    }
    set cells [read_text [file join [run_folder $spec [lindex [split $figure .] 0] $where] cells.spice]]
    if {[regexp -line {^\* slice, extracted} $cells]} {
        return "extracted slice"
    }
    return schematic
}

# Return the markdown table of rows at every corner
proc sheet::spec_table {rows corners typical spec values status} {
    set names [lmap corner $corners {dict get $corner name}]
    set lines [list "| row | limit | [join $names { | }] | view | bench | status |" "|---|---|[string repeat ---| [llength $names]]---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        lassign [split [dict get $row figure] .] bench quantity
        if {![dict exists $values $name]} {
            # a row of a part not built yet is listed with signoff's status, and nothing else is
            set key [field $row about $name]
            if {[dict exists $status $key] && [dict get $status $key] eq "not measured" && [pending $name]} {
                lappend lines "| `$name` [short_about $row] | [limit_text $row] | [join [lrepeat [llength $names] —] { | }] | — | `$bench` | not built yet (`signoff/pending`) |"
                continue
            }
            fail "[shown_path [file join $spec values.csv]] holds no value of row $name"
        }
        set entries [dict get $values $name]
        foreach entry $entries {
            if {![regexp {^(\w+)( sample \d+)?$} [lindex $entry 0] -> corner] || $corner ni $names} {
                fail "[shown_path [file join $spec values.csv]] gives $name at '[lindex $entry 0]', which is no corner or sample of one"
            }
        }
        set own [field $row corners [expr {[field $row samples] eq "" ? $names : $typical}]]
        set unit [field $row unit]

        set cells {}
        foreach corner $names {
            set here [lsearch -all -inline -index 0 -regexp $entries [string cat ^ $corner {( sample \d+)?$}]]
            if {[llength $here] > 1} {
                set worst [lindex $here 0 1]
                foreach entry $here {
                    if {[margin $row [lindex $entry 1]] < [margin $row $worst]} {
                        set worst [lindex $entry 1]
                    }
                }
                set text "[shown $worst $unit] (worst of [llength $here] samples)"
            } elseif {[llength $here] == 1} {
                set worst [lindex $here 0 1]
                set text [shown $worst $unit]
            } elseif {$corner ni $own && [field $row samples] eq ""} {
                # a row limited to some corners still shows its bench's figure elsewhere, unjudged
                set log [file join [run_folder $spec $bench $corner] command.log]
                if {[file exists [file dirname $log]]} {
                    lappend cells "_[shown [figure $log $quantity] $unit]_"
                } else {
                    lappend cells —
                }
                continue
            } elseif {$corner in $own} {
                fail "[shown_path [file join $spec values.csv]] holds no value of row $name at $corner"
            } else {
                lappend cells —
                continue
            }
            if {[margin $row $worst] < 0} {
                append text " (missed)"
            }
            lappend cells $text
        }

        lassign [lindex $entries 0] where value netlist
        set key [field $row about $name]
        if {![dict exists $status $key]} {
            fail "[shown_path [file join $spec table.md]] holds no row '$key'"
        }
        set limit [limit_text $row]
        if {[field $row stretch] eq "true"} {
            append limit " (stretch)"
        }
        lappend lines "| `$name` [short_about $row] | $limit | [join $cells { | }] | [view_of $spec $row $where $netlist] | `$bench` | [dict get $status $key] |"
    }
    return [join $lines \n]
}

# Plots

# Return the gnuplot terminal: pngcairo where gnuplot has it, else png
proc sheet::terminal {} {
    variable terminal
    if {$terminal ne ""} {
        return $terminal
    }
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (make datasheet installs gnuplot-nox)"
    }
    set terminal [expr {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1}] ? "png" : "pngcairo"}]
    return $terminal
}

# Return a gnuplot data block of rows
proc sheet::datablock {name rows} {
    return "\$$name << EOD\n[join [lmap row $rows {join $row { }}] \n]\nEOD"
}

# Put a tEXt comment after the IHDR chunk of a PNG
proc sheet::png_comment {path text} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        fail "gnuplot wrote no PNG to [shown_path $path]"
    }
    set body "tEXtComment\0[encoding convertto ascii $text]"
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 32]$chunk[string range $data 33 end]
    close $handle
}

# Run a gnuplot script into a PNG of about 640 x 400 pixels with the runs named at its foot
proc sheet::plot {name script source folder} {
    variable doc
    set path [file join $doc $name]
    file delete $path
    set preamble [join [list \
        "set encoding utf8" \
        "set terminal [terminal] size 640,400 font ',10'" \
        "set output '$path'" \
        "set termoption noenhanced" \
        "set grid" \
        "set bmargin 5" \
        "set label 100 'make datasheet: $source' at screen 0.01, screen 0.02 font ',8' textcolor rgb '#606060'"] \n]
    if {[catch {exec gnuplot << "$preamble\n$script\nunset output\n" 2>@stderr} message]} {
        fail "gnuplot failed on [shown_path $path]: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        fail "gnuplot wrote nothing to [shown_path $path]"
    }
    png_comment $path "Written by make datasheet (doc/datasheet.tcl) from the $source in [shown_path $folder]"
    progress "wrote [shown_path $path]"
}

# Area

# Return a SPICE number with its scale suffix
proc sheet::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?} $text -> mantissa suffix]} {
        fail "cannot read the SPICE number '$text'"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Return the subcircuits of a netlist as a dict of name to a list of instance lines, continuations joined
proc sheet::subcircuits {path} {
    set circuits {}
    set current ""
    foreach line [split [string map {"\n+" " "} [read_text $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt {
                set current [string tolower [lindex $words 1]]
                dict set circuits $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current ne ""} {
                    dict lappend circuits $current $words
                }
            }
        }
    }
    return $circuits
}

# Return the summed W x L of the MOS, rppd and MIM devices of a subcircuit, in um2
proc sheet::device_area {path circuits name} {
    set total 0.0
    foreach words [dict get $circuits $name] {
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
            incr last -1
        }
        set model [string tolower [lindex $words $last]]
        set parameters {}
        foreach word [lrange $words [expr {$last + 1}] end] {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        }
        set count [spice_number [field $parameters m 1]]
        if {[dict exists $circuits $model]} {
            set area [device_area $path $circuits $model]
        } elseif {[regexp {^(sg13_(lv|hv)_[np]mos|rppd|rsil|rhigh|cap_cmim)$} $model]} {
            set area [expr {[spice_number [dict get $parameters w]] * [spice_number [dict get $parameters l]] * 1e12}]
        } elseif {$model eq "cparasitic"} {
            # wire estimates, not devices
            set area 0.0
        } else {
            fail "[shown_path $path]: [lindex $words 0] in $name is a $model, which has no known area"
        }
        set total [expr {$total + $count * $area}]
    }
    return $total
}

proc sheet::cell_area {cell} {
    variable build
    set path [file join $build netlist $cell.spice]
    set circuits [subcircuits $path]
    if {![dict exists $circuits $cell]} {
        fail "[shown_path $path] defines no subcircuit $cell"
    }
    return [device_area $path $circuits $cell]
}

proc sheet::thousands {value} {
    set text [format %.0f $value]
    while {[regsub {^(\d+)(\d{3})} $text {\1,\2} text]} {}
    return $text
}

# Generation

if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
    puts stderr "usage: tclsh doc/datasheet.tcl ?build-folder?"
    exit 2
}
if {[llength $argv] == 1} {
    set sheet::build [file normalize [lindex $argv 0]]
}
set root $sheet::root
set build $sheet::build
set spec [file join $build signoff tiara spec]
set codes_spec [file join $build signoff tiara.sim.codes spec codes]
# the two-tone records of make twotone, one folder a corner
set twotone_corners {tt ss_hot ss_cold}
set twotone_logs {}
foreach corner $twotone_corners {
    dict set twotone_logs $corner [file join $build signoff tiara.sim.twotone.$corner spec twotone $corner command.log]
}
set slice_report [file join $build signoff slice report.json]
set crossed_note [file join $root doc notes crossed-corners.md]
sheet::progress "reading the runs under [sheet::shown_path $build]"

# Read the corners and rows
set config [sheet::read_config [file join $root signoff tiara.toml]]
set corners [sheet::field $config corner]
set rows [sheet::field $config spec]
if {[llength $corners] == 0 || [llength $rows] == 0} {
    sheet::fail "signoff/tiara.toml and its includes hold no corners or no rows"
}
set names [lmap corner $corners {dict get $corner name}]
set typical ""
foreach corner $corners {
    if {[sheet::field $corner process] eq "tt" && $typical eq ""} {
        set typical [dict get $corner name]
    }
}
if {$typical eq ""} {
    sheet::fail "signoff/tiara.toml has no corner of process tt"
}

# Name the runs and refuse any of another commit, of a dirty tree or older than the sign-off
if {[catch {runs::head $root} head]} {
    sheet::fail $head
}
set allow_dirty [expr {[info exists env(DATASHEET_ALLOW_DIRTY)] && $env(DATASHEET_ALLOW_DIRTY) eq "1"}]
if {[dict get $head dirty]} {
    if {!$allow_dirty} {
        sheet::fail "the checked-out tree has uncommitted changes to tracked files (DATASHEET_ALLOW_DIRTY=1 accepts it)"
    }
    sheet::progress "the checked-out tree has uncommitted changes to tracked files"
}
set commit [string range [dict get $head commit] 0 11]
set tiara_report [file join $build signoff tiara report.json]
set signoff_verdict [dict get [sheet::read_report $tiara_report] verdict]
set slice_json [sheet::read_report $slice_report]
set signoff_after [dict create time [file mtime $tiara_report] words "the tiara sign-off report [sheet::shown_path $tiara_report]"]
set records {}
foreach {key words path after outputs} [list \
    signoff "sign-off of make test" commit.txt {} [list $slice_report $tiara_report] \
    codes "codes run of make datasheet" codes.commit.txt $signoff_after [lmap name $names {file join $codes_spec $name command.log}] \
    twotone "two-tone runs of make twotone" twotone.commit.txt $signoff_after [dict values $twotone_logs]] {
    if {[catch {
        set record [runs::read_record [file join $build signoff $path]]
        set notice [runs::check $words $record $head $allow_dirty $after]
        runs::check_outputs $words $record $outputs
    } message]} {
        sheet::fail [string map [list $root/ ""] $message]
    }
    if {$notice ne ""} {
        sheet::progress $notice
    }
    dict set records $key $record
    sheet::progress "commit [runs::shown $record] for the $words"
}
set signoff_run "signoff run of commit [runs::shown [dict get $records signoff]]"
set codes_run "codes run"
set twotone_run "two-tone record"
set note [sheet::read_text $crossed_note]
if {![regexp {`make crossed` on commit (\w+)} $note -> crossed_commit]} {
    sheet::fail "[sheet::shown_path $crossed_note] names no run of make crossed"
}
set runs_table [join [list \
    "| run | what it is | commit | folder | started | written | verdict |" \
    "|---|---|---|---|---|---|---|" \
    "| $signoff_run | `signoff run signoff/tiara.toml` (`make test`) | [runs::shown [dict get $records signoff]] | `[sheet::shown_path [file dirname $tiara_report]]` | [sheet::record_stamp [dict get $records signoff]] | [sheet::stamp $tiara_report] | SIGNOFF $signoff_verdict |" \
    "| slice signoff run | `signoff run signoff/slice.toml` (`make test`) | [runs::shown [dict get $records signoff]] | `[sheet::shown_path [file dirname $slice_report]]` | [sheet::record_stamp [dict get $records signoff]] | [sheet::stamp $slice_report] | SIGNOFF [dict get $slice_json verdict] |" \
    "| $codes_run | `signoff sim signoff/tiara.toml codes` (`make datasheet`) | [runs::shown [dict get $records codes]] | `[sheet::shown_path [file dirname [file dirname $codes_spec]]]` | [sheet::record_stamp [dict get $records codes]] | [sheet::stamp [file join $codes_spec $typical command.log]] | not a sign-off |" \
    {*}[lmap {corner log} $twotone_logs {string cat "| $twotone_run at $corner | `signoff sim signoff/tiara.toml twotone --corner $corner` (`make twotone`) | [runs::shown [dict get $records twotone]] | `[sheet::shown_path [file dirname [file dirname [file dirname [file dirname $log]]]]]` | [sheet::record_stamp [dict get $records twotone]] | [sheet::stamp $log] | not a sign-off |"}] \
    "| crossed corners | `make crossed`, recorded in `[sheet::shown_path $crossed_note]` | $crossed_commit | | | | |"] \n]

# List the corners
set lines [list "| corner | MOS | passives | VDD | temperature |" "|---|---|---|---|---|"]
foreach corner $corners {
    lappend lines "| [dict get $corner name] | [dict get $corner process] | [sheet::field $corner res typical] | [dict get $corner vdd] V | [sheet::minus [dict get $corner temp]] °C |"
}
set corner_table [join $lines \n]

# Tabulate every row
set values [sheet::read_values [file join $spec values.csv]]
set status [sheet::read_status [file join $spec table.md]]
set locked {}
set own {}
foreach row $rows {
    if {[string match *.limits.toml [dict get $row file]]} {
        lappend locked $row
    } else {
        lappend own $row
    }
}
set spec_text [join [list \
    "The figures below come from the $signoff_run, and each bench's run is in `[sheet::shown_path $spec]/<bench>/<corner>/`. A value in italics was printed by the row's bench at a corner outside the row's own corners and is given for information only. The view names what was simulated. The extracted slice is the drawn I slice with its wiring capacitance, used for both channels, beside the schematics of the mixer, the LO drivers and `bias`. The status is signoff's own, in which \"on the schematic\" means that some cells of the bench have no layout yet." \
    "" \
    "### Specification" \
    "" \
    [sheet::spec_table $locked $corners $typical $spec $values $status] \
    "" \
    "### Further checks of the design" \
    "" \
    [sheet::spec_table $own $corners $typical $spec $values $status]] \n]
sheet::progress "tabled [llength $rows] rows at [llength $corners] corners"

# Check the folding that the noise bench applied
foreach name $names {
    set printed [sheet::figure [file join $spec noise $name command.log] noise_folding]
    if {abs($printed - $sheet::fold) > 1e-3} {
        sheet::fail "the noise bench at $name applied the folding factor $printed, not 1 + 1/4.3"
    }
}
# Give the supply power away from tt and its cause, and the gates' stress beside the kit's rating
set largest ""
foreach name $names {
    set value [sheet::figure [file join $spec conv $name command.log] power_mw]
    if {$largest eq "" || $value > $largest} {
        set largest $value
        set where $name
    }
}
set stress {}
foreach quantity {vgs_max_v vgd_max_v} {
    set worst ""
    foreach name $names {
        set value [sheet::figure [file join $spec lo_start $name command.log] $quantity]
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set stress_corner $name
        }
    }
    lappend stress [format %.3f $worst] $stress_corner
}
set power_text "Power is specified at tt alone. The op-amps' inverters sit at their trip points, so their current follows VDD − VTN − |VTP| of the corner, and the supply power of the receiver, LO drivers included, is largest at $where: [format %.1f $largest] mW in the `conv` run of the $signoff_run. The table of rows gives it at every corner. Current control of the op-amps is not part of this design.\n\nThe mixer switches' thin oxide is rated at VGS ≤ 1.65 V at 125 °C (SG13G2 process specification, section 2.1). With the LO started from rest and no initial conditions (`lo_start`), the largest VGS of any switch is [lindex $stress 0] V ([lindex $stress 1]) and the largest VGD [lindex $stress 2] V ([lindex $stress 3]), because the gate bias sets each gate's low level from the first LO pulse on."

set noise_text "Noise figures are `.noise` estimates of the clocked receiver with the switches of phase 0 held on. The four-path folding is applied as the factor 1 + 1/4.3 ([format %.3f $sheet::fold]), and the 200 Ω reference source makes its noise at 290 K at every corner. The noise figure and the RB cancellation are taken at a 10 MHz IF."

# Compare the trim codes at each corner
set typical_code [sheet::code_figure [file join $codes_spec $typical command.log] code]
set lines [list \
    "| corner | code found by the search (`noise`) | code of least RB noise (`codes`) | RB cancellation at that code | RB cancellation at code $typical_code ($typical's code) | DSB NF at that code |" \
    "|---|---|---|---|---|---|"]
set steps {}
foreach name $names {
    set log [file join $codes_spec $name command.log]
    set code [sheet::code_figure $log code]
    set noise_log [file join $spec noise $name command.log]
    set cancel [sheet::figure $log rb_cancel_db_c$code]
    set fixed [sheet::figure $log rb_cancel_db_c$typical_code]
    set nf [sheet::figure $log nf_dsb_db_c$code]
    lappend lines "| $name | [sheet::code_figure $noise_log code] | $code | [format %.1f $cancel] dB | [format %.1f $fixed] dB | [format %.2f $nf] dB |"
    lappend steps [sheet::figure $noise_log rf2_step_min_pct] [sheet::figure $noise_log rf2_step_max_pct]
}
set code_table [join $lines \n]

set sweep [sheet::read_table [file join $codes_spec $typical codes.txt] 4]
if {[llength $sweep] != 16} {
    sheet::fail "[sheet::shown_path [file join $codes_spec $typical codes.txt]] holds [llength $sweep] codes, not 16"
}
set cancels [lsort -real [lmap row $sweep {lindex $row 2}]]
set nfs [lsort -real [lmap row $sweep {lindex $row 3}]]
set typical_log [file join $spec noise $typical command.log]

# Read the crossings and their codes from their note
set crossings {}
foreach line [split $note \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[lindex $cells 0] in {crossing figure}} {
        set header $cells
    } elseif {[llength $cells] == 5 && [regexp {^\w+$} [lindex $cells 0]] && [info exists header] && [lindex $header 0] eq "crossing"} {
        dict set crossings [lindex $cells 0] $cells
    } elseif {[lindex $cells 0] eq "RF2 code found"} {
        foreach crossing [lrange $header 1 end] code [lrange $cells 1 end] {
            if {![dict exists $crossings $crossing] || ![string is integer -strict $code]} {
                sheet::fail "[sheet::shown_path $crossed_note]: the RF2 code of '$crossing' is '$code'"
            }
            dict lappend crossings $crossing $code
        }
    }
}
if {[dict size $crossings] == 0} {
    sheet::fail "[sheet::shown_path $crossed_note] holds no table of crossings"
}
set lines [list "| crossing | MOS | passives | VDD | temperature | RF2 code found |" "|---|---|---|---|---|---|"]
dict for {crossing cells} $crossings {
    if {[llength $cells] != 6} {
        sheet::fail "[sheet::shown_path $crossed_note] gives no RF2 code for the crossing $crossing"
    }
    lappend lines "| [join $cells { | }] |"
}
set crossing_table [join $lines \n]

set trim_text [join [list \
    "At $typical, RF2 is [format %.0f [sheet::figure $typical_log rf2_ohm_c0]] Ω at code 0 and [format %.0f [sheet::figure $typical_log rf2_ohm_c15]] Ω at code 15. Every step between adjacent codes lies between [format %.2f [tcl::mathfunc::min {*}$steps]] % and [format %.2f [tcl::mathfunc::max {*}$steps]] % at every corner, as the `noise` bench of the $signoff_run read RF2 in place." \
    "" \
    "The table gives the code of least RB noise at each corner from the $codes_run, in which the `codes` bench runs all 16 codes, and beside it the code that the search of the `noise` bench found in the $signoff_run. The fifth column is the cancellation that remains if the part is left at $typical's code." \
    "" \
    $code_table \
    "" \
    "At $typical, the RB cancellation ranges from [format %.1f [lindex $cancels 0]] dB to [format %.1f [lindex $cancels end]] dB over the 16 codes, while the DSB noise figure moves only between [format %.2f [lindex $nfs 0]] dB and [format %.2f [lindex $nfs end]] dB, because the other sources of noise then dominate ($codes_run)." \
    "" \
    {![RB noise and noise figure against the trim code](datasheet_codes.png)} \
    "" \
    "The crossings of process, passives, supply and temperature inside the specification's ranges were run by `make crossed` on commit $crossed_commit. Their codes are taken from the table of `[sheet::shown_path $crossed_note]`, where the search of the `noise` bench found them." \
    "" \
    $crossing_table] \n]

# Set the model's linearity beside the two-tone
set lines [list "| corner | IIP3, IM3 at 10 MHz (model) | IM3 phase (model) | least IIP3 over 1 to 20 MHz (model) | gain, model / transistors | code | two-tone IIP3 and IM3 phase (transistors) |" "|---|---|---|---|---|---|---|"]
set gain_curves {}
set iip3_curves {}
set others {}
foreach name $names {
    set folder [file join $spec model $name]
    set log [file join $folder command.log]
    set two —
    if {[dict exists $twotone_logs $name]} {
        set record [dict get $twotone_logs $name]
        set two "[sheet::minus [format %.1f [sheet::figure $record iip3_transistor_dbm]]] dBm, [sheet::minus [format %.0f [sheet::figure $record im3_phase_deg]]]° at code [sheet::code_figure $record code]"
    }
    lappend lines [format "| %s | %s dBm | %s° | %s dBm | %s / %s dB (error %s dB) | %d | %s |" $name \
        [sheet::minus [format %.1f [sheet::figure $log iip3_dbm]]] \
        [sheet::minus [format %.0f [sheet::figure $log im3_phase_deg]]] \
        [sheet::minus [format %.1f [sheet::figure $log iip3_wide_dbm]]] \
        [sheet::minus [format %.2f [sheet::figure $log gain_model_db]]] \
        [sheet::minus [format %.2f [sheet::figure $log gain_transistor_db]]] \
        [format %.2f [sheet::figure $log gain_error_db]] \
        [sheet::code_figure $log code] $two]
    lappend gain_curves $name [lsort -real -index 0 [lmap row [sheet::read_table [file join $folder gain_vs_if.txt] 2] {
        list [expr {[lindex $row 0] / 1e6}] [lindex $row 1]
    }]]

    # the sweep's pairs share one spacing; other pairs, such as the specified one, are drawn as points
    set pairs [sheet::read_table [file join $folder iip3_vs_if.txt] 4]
    set spacings {}
    foreach row $pairs {
        dict incr spacings [format %.6g [expr {([lindex $row 2] - [lindex $row 1]) / 1e6}]]
    }
    set spacing [lindex [lsort -stride 2 -index 1 -integer -decreasing $spacings] 0]
    set joined {}
    set alone {}
    foreach row [lsort -real -index 0 $pairs] {
        set point [list [expr {[lindex $row 0] / 1e6}] [lindex $row 3]]
        if {[format %.6g [expr {([lindex $row 2] - [lindex $row 1]) / 1e6}]] == $spacing} {
            lappend joined $point
        } else {
            lappend alone $point
            dict set others [format %.6g [expr {([lindex $row 2] - [lindex $row 1]) / 1e6}]] 1
        }
    }
    lappend iip3_curves $name $joined $alone
}
set twotone_cells [sheet::read_text [file join [file dirname [dict get $twotone_logs $typical]] cells.spice]]
set twotone_view [expr {[regexp -line {^\* slice, extracted} $twotone_cells] ? "the extracted slice" : "the schematics"}]

set linearity_text [join [list \
    "IIP3 is taken on the Verilog-A baseband model of the receiver, with −30 dBm tones at LO+20 and LO+30 MHz and the IM3 product at LO+10 MHz. The `model` bench of the $signoff_run also compares the model's gain at 20 MHz IF with the transistors' at each corner. The transistor two-tones at [join [lrange $twotone_corners 0 end-1] {, }] and [lindex $twotone_corners end] are the $twotone_run of `make twotone`, run on $twotone_view. The IM3 phase is taken against 2 phase(f1) − phase(f2) of the tones at the I output, 0° for an expansive and 180° for a compressive third order." \
    "" \
    [join $lines \n] \
    "" \
    "The curves below are the model's at each corner ($signoff_run). In the IIP3 plot, each point is the IIP3 of a tone pair whose IM3 product falls at the frequency given. The line joins the pairs of the in-band sweep, whose tones are $spacing MHz apart[expr {[dict size $others] ? ", and the lone points are pairs whose tones are [join [dict keys $others] { or }] MHz apart" : ""}]." \
    "" \
    {![Conversion gain against IF](datasheet_gain_if.png)} \
    "" \
    {![IIP3 against IF](datasheet_iip3_if.png)}] \n]

# Estimate the receiver's area from the drawn slice
if {![dict exists $slice_json figures slice.area_um2]} {
    sheet::fail "[sheet::shown_path $slice_report] holds no figure slice.area_um2"
}
set drawn [dict get $slice_json figures slice.area_um2]
if {![meas::finite $drawn] || $drawn <= 0} {
    sheet::fail "[sheet::shown_path $slice_report] gives slice.area_um2 as '$drawn'"
}
set slice_devices [sheet::cell_area slice]
set ratio [expr {$drawn / $slice_devices}]
set lines [list "| part | area (µm²) | source |" "|---|---|---|"]
lappend lines "| I slice, drawn | [sheet::thousands $drawn] | bounding box of the drawn layout (`slice.area_um2`) |"
lappend lines "| Q slice, the same cell | [sheet::thousands $drawn] | as the I slice |"
set total [expr {2.0 * $drawn}]
foreach {cell words} {mixer mixer lo_driver "LO drivers" bias bias} {
    set devices [sheet::cell_area $cell]
    set estimate [expr {$devices * $ratio}]
    set total [expr {$total + $estimate}]
    lappend lines "| $words, estimated | [sheet::thousands $estimate] | [sheet::thousands $devices] µm² of devices × [format %.2f $ratio] |"
}
lappend lines "| receiver, estimated | [sheet::thousands $total] | sum of the above |"
set area_text [join [list \
    "Only the I slice is drawn. Its area is the figure `slice.area_um2` of the slice signoff run. The mixer, the LO drivers and `bias` are not drawn yet, so their areas are estimates. Each is the summed W × L of its MOS, rppd and MIM devices in `build/netlist/<cell>.spice`, scaled by the drawn slice's ratio of drawn area to device area ([sheet::thousands $drawn] µm² against [sheet::thousands $slice_devices] µm², so [format %.2f $ratio]). The estimate of the receiver leaves out pads and the wiring between the blocks." \
    "" \
    [join $lines \n]] \n]

# Fill in the hand-written text
set template [sheet::read_text [file join $root doc datasheet.md.in]]
if {![file isfile [file join $root doc slice_layout.png]]} {
    sheet::fail "cannot read doc/slice_layout.png (make picture draws it)"
}
set text [string map [list \
    @CORNERS@ $corner_table \
    @TRIM@ $trim_text \
    @SPEC@ $spec_text \
    @NOISE@ $noise_text \
    @POWER@ $power_text \
    @LINEARITY@ $linearity_text \
    @AREA@ $area_text \
    @RUNS@ $runs_table] $template]
if {[regexp {@[A-Z_]+@} $text marker]} {
    sheet::fail "doc/datasheet.md.in holds $marker, which the generator does not fill"
}

# Draw the plots once every input is read
sheet::plot datasheet_codes.png [join [list \
    [sheet::datablock codes $sweep] \
    "set title 'RB noise and noise figure against the RF2 code at $typical (transistors)'" \
    "set xlabel 'RF2 code'" \
    "set ylabel 'RB noise at the combined output (nV/√Hz)'" \
    "set y2label 'DSB noise figure (dB)'" \
    "set logscale y" \
    "set xrange \[-0.5:15.5\]" \
    "set xtics 1" \
    "set ytics nomirror" \
    "set y2tics" \
    "set key top center" \
    "plot \$codes using 1:(\$2*1e9) with linespoints pt 7 title 'RB noise', \$codes using 1:4 axes x1y2 with linespoints pt 5 title 'DSB NF'"] \n] \
    "codes bench at $typical, $codes_run of [sheet::stamp [file join $codes_spec $typical command.log]]" \
    [file join $codes_spec $typical]

set axes [list "set logscale x" "set autoscale xfix" "set offsets 0, 0, graph 0.05, graph 0.05" "set xtics (1, 2, 3, 5, 10, 20, 30, 50, 100)" "set key outside right top"]
set blocks {}
set plots {}
set color 0
foreach {name table} $gain_curves {
    lappend blocks [sheet::datablock $name $table]
    lappend plots "\$$name using 1:2 with linespoints lc [incr color] pt $color title '$name'"
}
sheet::plot datasheet_gain_if.png [join [list {*}$blocks {*}$axes \
    "set title 'Conversion gain against IF (model)'" \
    "set xlabel 'IF (MHz)'" \
    "set ylabel 'conversion gain (dB)'" \
    "plot [join $plots {, }]"] \n] \
    "model bench, $signoff_run" \
    [file join $spec model]

set blocks {}
set plots {}
set color 0
foreach {name joined alone} $iip3_curves {
    lappend blocks [sheet::datablock $name $joined]
    lappend plots "\$$name using 1:2 with linespoints lc [incr color] pt $color title '$name'"
    if {[llength $alone]} {
        lappend blocks [sheet::datablock ${name}_alone $alone]
        lappend plots "\$${name}_alone using 1:2 with points lc $color pt $color notitle"
    }
}
sheet::plot datasheet_iip3_if.png [join [list {*}$blocks {*}$axes \
    "set title 'IIP3 against the IM3 frequency (model)'" \
    "set xlabel 'IM3 frequency (MHz)'" \
    "set ylabel 'IIP3 (dBm)'" \
    "plot [join $plots {, }]"] \n] \
    "model bench, $signoff_run" \
    [file join $spec model]

# Write the datasheet
set handle [open [file join $sheet::doc datasheet.md] w]
puts $handle "<!-- Written by make datasheet (doc/datasheet.tcl) at commit $commit from the $signoff_run in [sheet::shown_path [file dirname $tiara_report]], the slice signoff run in [sheet::shown_path [file dirname $slice_report]], the $codes_run in [sheet::shown_path [file dirname [file dirname $codes_spec]]], the $twotone_run in [join [lmap {corner log} $twotone_logs {sheet::shown_path [file dirname [file dirname [file dirname [file dirname $log]]]]}] { and }], and the crossed corners of make crossed on commit $crossed_commit. Edit doc/datasheet.md.in, not this file. -->"
puts -nonewline $handle $text
close $handle
sheet::progress "wrote [sheet::shown_path [file join $sheet::doc datasheet.md]]"
