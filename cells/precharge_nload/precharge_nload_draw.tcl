# precharge_nload_draw.tcl: paints precharge_nload.mag (nMOS-load precharge + equalizer, clocked by PCH)
# and precharge_nload_ctx.mag (two abutted columns, taps inside). Run from this folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc precharge_nload_draw.tcl
source [file join [file dirname [info script]] precharge_geom.tcl]
puts "positions: [draw_precharge precharge_nload n]"
ctx_row precharge_nload 2 2.88
quit -noprompt
