proc fail {message} {
  puts stderr "extract.tcl: $message"
  exit 2
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

# the cell's ports in the kit's order: inputs, supply and body pins, outputs, each group in LEF order
proc lef_ports {lef cell} {
  if {![file readable $lef]} {
    fail "$lef: missing LEF"
  }
  set channel [open $lef]
  set inside 0
  set closed 0
  set pin ""
  set pins {}
  set line_number 0
  while {[gets $channel line] >= 0} {
    incr line_number
    set words [regexp -all -inline {\S+} $line]
    set key [lindex $words 0]
    if {!$inside} {
      if {$key eq "MACRO" && [lindex $words 1] eq $cell} {
        set inside 1
      }
      continue
    }
    if {$key eq "PIN"} {
      set pin [lindex $words 1]
      lappend pins $pin
      set place($pin) $line_number
      set direction($pin) ""
      set use($pin) SIGNAL
    } elseif {$key eq "DIRECTION" && $pin ne ""} {
      set direction($pin) [lindex $words 1]
    } elseif {$key eq "USE" && $pin ne ""} {
      set use($pin) [lindex $words 1]
    } elseif {$key eq "END" && [lindex $words 1] eq $pin} {
      set pin ""
    } elseif {$key eq "END" && [lindex $words 1] eq $cell} {
      set closed 1
      break
    }
  }
  close $channel
  if {!$inside} {
    fail "$lef: no MACRO $cell"
  }
  if {!$closed} {
    fail "$lef: MACRO $cell has no END"
  }

  set inputs {}
  set supplies {}
  set outputs {}
  foreach pin $pins {
    if {$use($pin) eq "POWER" || $use($pin) eq "GROUND"} {
      lappend supplies $pin
    } elseif {$direction($pin) eq "INPUT"} {
      lappend inputs $pin
    } elseif {$direction($pin) eq "OUTPUT"} {
      lappend outputs $pin
    } else {
      fail "$lef:$place($pin): pin $pin of $cell is neither input, output, power nor ground"
    }
  }
  foreach body {VNB VPB} {
    if {[lsearch -exact $supplies $body] < 0} {
      fail "$lef: $cell has no $body pin for the device bodies"
    }
  }
  if {[llength $inputs] == 0 || [llength $outputs] == 0} {
    fail "$lef: $cell has [llength $inputs] inputs and [llength $outputs] outputs"
  }
  return [concat $inputs $supplies $outputs]
}

# the netlist as ngspice will read it: the ports in order, kit transistors with their
# bodies on VNB and VPB, capacitors and nothing else
proc check_netlist {spice cell ports} {
  set channel [open $spice]
  set line_number 0
  set header ""
  set ends 0
  set nfets 0
  set pfets 0
  set capacitors 0
  while {[gets $channel line] >= 0} {
    incr line_number
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [string index [lindex $words 0] 0]]
    if {[llength $words] == 0 || $first eq "*"} {
      continue
    } elseif {[string tolower [lindex $words 0]] eq ".subckt"} {
      if {$header ne ""} {
        fail "$spice:$line_number: a second .subckt"
      }
      set header [lrange $words 1 end]
    } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
      set ends 1
    } elseif {$first eq "x"} {
      set model [lindex $words 5]
      set body [lindex $words 4]
      if {[regexp {^sky130_fd_pr__nfet_01v8(_lvt)?$} $model]} {
        set wanted VNB
        incr nfets
      } elseif {[regexp {^sky130_fd_pr__pfet_01v8(_lvt|_hvt)?$} $model]} {
        set wanted VPB
        incr pfets
      } else {
        fail "$spice:$line_number: device [lindex $words 0] is a $model, no 1.8 V transistor of the kit"
      }
      if {$body ne $wanted} {
        fail "$spice:$line_number: the body of [lindex $words 0] ($model) is on $body, not $wanted"
      }
    } elseif {$first eq "c" && [llength $words] >= 4} {
      incr capacitors
    } else {
      fail "$spice:$line_number: unexpected line '$line'"
    }
  }
  close $channel
  if {$header ne [concat $cell $ports]} {
    fail "$spice: .subckt line reads '$header', expected '[concat $cell $ports]'"
  }
  if {!$ends} {
    fail "$spice: no .ends"
  }
  if {$nfets == 0 || $pfets == 0} {
    fail "$spice: $nfets nfets and $pfets pfets"
  }
  return "$nfets nfets, $pfets pfets, $capacitors capacitors"
}

proc extract_cell {} {
  set gds [file normalize [setting KIT_GDS]]
  set cell [setting KIT_CELL]
  set lef [file normalize [setting KIT_LEF]]
  set spice [file normalize [setting KIT_SPICE]]
  set ports [lef_ports $lef $cell]

  # read the layout
  if {![file readable $gds]} {
    fail "$gds: missing GDS"
  }
  file mkdir [file dirname $spice]
  cd [file dirname $spice]
  gds read $gds
  if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds: no cell $cell"
  }
  load $cell
  if {[llength [cellname list children $cell]] > 0} {
    fail "$gds: $cell holds subcells ([cellname list children $cell]); it must be flat"
  }

  # every pin label a port, numbered in the kit's order; other labels (the kit's cell name on
  # the comment layer) stay plain labels
  select top cell
  port makeall
  set labels {}
  for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend labels [port $index name]
  }
  foreach label [lsort -unique $labels] {
    if {[lsearch -exact $ports $label] < 0} {
      port $label remove
      puts "extract.tcl: label $label of $cell is no pin of its LEF and no port"
    }
  }
  foreach port $ports {
    if {[lsearch -exact $labels $port] < 0} {
      fail "$gds: pin $port of $cell has no label"
    }
  }
  set index 0
  foreach port $ports {
    port $port index [incr index]
  }

  # parasitic capacitance to the substrate and between nets, no resistance
  extract style ngspice()
  extract do capacitance
  extract do coupling
  extract no resistance
  extract no length
  extract all
  ext2spice format ngspice
  ext2spice cthresh 0
  ext2spice rthresh infinite
  ext2spice merge none
  ext2spice scale off
  ext2spice subcircuit top on
  ext2spice hierarchy off
  ext2spice extresist off
  ext2spice global off
  set part $spice.part
  file delete -force $part
  ext2spice -o $part
  if {![file exists $part]} {
    fail "$gds: ext2spice wrote no netlist for $cell"
  }

  set summary [check_netlist $part $cell $ports]
  file rename -force $part $spice
  puts "extract.tcl: wrote $spice ($summary)"
}

# a Tcl error would leave magic at its prompt, so every error ends the run
if {[catch extract_cell message]} {
  fail $message
}
exit 0
