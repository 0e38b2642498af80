# precharge_pfull_draw.tcl: paints precharge_pfull.mag (pMOS precharge + equalizer, clocked by PCHB)
# and precharge_pfull_ctx.mag (two abutted columns, well tap inside). Run from this folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc precharge_pfull_draw.tcl
source [file join [file dirname [info script]] .. precharge_nload precharge_geom.tcl]
puts "positions: [draw_precharge precharge_pfull p]"
ctx_row precharge_pfull 2 2.88
quit -noprompt
