# ----------------------------------------------------------------------------
# lef.tcl  Magic script writing the macro's LEF abstract
# ----------------------------------------------------------------------------

drc off
gds read $env(LEF_GDS)
load lp_macro
select top cell
lef write $env(LEF_OUT)
quit -noprompt
