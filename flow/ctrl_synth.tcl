# Synthesis of one controller module (CTRL_TOP, bailrail_ctrl or bailrail_wake) onto sg13g2_stdcell, run as: yosys -c flow/ctrl_synth.tcl
yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

if {![info exists ::env(PDK_ROOT)]} {
    error "ctrl_synth: PDK_ROOT is not set"
}
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty [env_or CTRL_LIBERTY $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_spice [env_or CTRL_KIT_SPICE $stdcell/spice/sg13g2_stdcell.spice]
set top [env_or CTRL_TOP bailrail_ctrl]
set rtl [env_or CTRL_RTL rtl/$top.sv]
set out [env_or CTRL_BUILD build/ctrl]
foreach path [list $liberty $kit_spice $rtl] {
    if {![file readable $path]} {
        error "ctrl_synth: cannot read $path"
    }
}
file mkdir $out

# cells ABC must not use
# Anything in the Liberty without a SPICE subcircuit is excluded as well, so the netlist can
# always be simulated.
set spice_cells {}
set handle [open $kit_spice]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
        lappend spice_cells $cell
    }
}
close $handle
set dont_use {sg13g2_sighold sg13g2_antennanp sg13g2_fill_* sg13g2_decap_* sg13g2_lgcp_1
              sg13g2_slgcp_1 sg13g2_dlygate4sd* sg13g2_dfrbp_2}
set handle [open $liberty]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]
        && [lsearch -exact $spice_cells $cell] < 0} {
        lappend dont_use $cell
    }
}
close $handle
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# read and elaborate
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top $top

# generic synthesis
# The check inside synth sees a loop from the latches through WDEN back to their own enable. It
# is cut by CLK, which is low whenever the latches are open and high whenever WDEN is, so that
# warning is logged as a plain message.
logger -nowarn "found logic loop in module $top"
synth -top $top -flatten -noabc

# latches and flops
dfflegalize -cell {$_DLATCH_P_} 01 -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty {*}$dont_use_args

# latch enable
# Logically !WDEN adds nothing to !CLK, so ABC drops it when it sees both. The enable cone is
# mapped on its own first, with WDEN as a cut, to keep the latches shut until WDEN has fallen.
select -assert-any w:latch_en
abc -liberty $liberty {*}$dont_use_args w:latch_en %ci*:WDEN
opt_clean
select -assert-count 1 w:latch_en %ci1 c:* %i w:WDEN %co1 %i

# strobe gates
# In bailrail_ctrl each sense strobe ends in one gate of CLK and its enable, so the timer can
# check that enable against both clock edges at that gate. Left whole, ABC splits the gating over
# two cells and the clock reaches the last one already gated.
if {$top eq "bailrail_ctrl"} {
    foreach {strobe enable} {SAE sae_en SAER saer_en} {
        select -assert-any w:$enable
        abc -liberty $liberty {*}$dont_use_args w:$strobe %ci*:$enable
        opt_clean
        select -assert-count 1 w:$strobe %ci1 c:* %i w:$enable %co1 %i
    }
}

# remaining logic
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# ties and port buffers
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# results
tee -o $out/$top.stat stat -liberty $liberty
write_json $out/$top.json
write_verilog -noattr $out/$top.v
