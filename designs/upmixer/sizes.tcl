proc sizes_fail {message} {
  puts stderr "sizes.tcl: $message"
  # xschem turns an error inside tcleval() into a '?' in the netlist and carries on, so a batch run stops here
  if {![info exists ::has_x]} {exit 1}
  error $message
}

proc sizes_number {value} {
  if {![string is double -strict $value]} {return -code error "$value is not a number"}
  format %.6g $value
}

# READING

proc file_lines {path what} {
  if {![file isfile $path]} {sizes_fail "no $what $path"}
  set f [open $path]
  set lines [split [read $f] \n]
  close $f
  return $lines
}

proc read_sizes {path} {
  set lines [file_lines $path "sizes file"]
  array unset ::sizes
  set n 0
  foreach line $lines {
    incr n
    if {![string match -nocase .param* $line]} continue
    regsub -all {\s*=\s*} [string range $line 6 end] = words
    foreach word [regexp -all -inline {\S+} $words] {
      if {![regexp {^(\w+)=(.+)$} $word -> name value] || ![string is double -strict $value]} {
        sizes_fail "$path line $n: '$word' is not name = number"
      }
      set ::sizes($name) $value
    }
  }
  if {[array size ::sizes] == 0} {sizes_fail "$path holds no .param line"}
  set ::sizes_file $path
}

proc read_spiral {path} {
  set lines [file_lines $path "spiral record"]
  array unset ::spiral
  set section ""
  set n 0
  foreach line $lines {
    incr n
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} continue
    if {[regexp {^\[(\w+)\]$} $line -> name]} {
      set section $name.
    } elseif {[regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key value]} {
      set ::spiral($section$key) [string trim $value \"]
    } else {
      sizes_fail "$path line $n: '$line' is not key = value"
    }
  }
  set ::spiral_file $path
}

# ATTRIBUTES
# Schematics call these as W="tcleval([w mirror])". An xschem attribute cannot hold braces, so they take bare words.

proc size {name} {
  if {![info exists ::sizes($name)]} {sizes_fail "$::sizes_file has no $name"}
  sizes_number $::sizes($name)
}

proc l {role} {size ${role}_l}

proc nf {role} {
  set value [size ${role}_nf]
  if {![string is integer -strict $value]} {sizes_fail "$::sizes_file: ${role}_nf = $value is not a whole number"}
  return $value
}

proc w {role} {sizes_number [expr {[size ${role}_wf] * [nf $role]}]}

proc spiral {key} {
  if {![info exists ::spiral($key)]} {sizes_fail "$::spiral_file has no $key"}
  if {[catch {sizes_number $::spiral($key)} value]} {sizes_fail "$::spiral_file: $key = $value"}
  return $value
}

# files named by the caller's variables, else by the environment
if {![info exists ::sizes_file] && [info exists ::env(SIBRF_SIZES)]} {set ::sizes_file $::env(SIBRF_SIZES)}
if {![info exists ::spiral_file] && [info exists ::env(SIBRF_SPIRAL)]} {set ::spiral_file $::env(SIBRF_SPIRAL)}
if {![info exists ::sizes_file]} {sizes_fail "no sizes file named: set sizes_file or SIBRF_SIZES"}
if {![info exists ::spiral_file]} {sizes_fail "no spiral record named: set spiral_file or SIBRF_SPIRAL"}
read_sizes $::sizes_file
read_spiral $::spiral_file
