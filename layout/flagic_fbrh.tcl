# flagic_fbrh: layout of the half FBR (cells/flagic_fbrh.spice, groups 1u 1u 2u 4u), drawn by the
# full cell's script with the half cell's array. Run in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/flagic_fbrh.tcl
# Array: K3 K2 K0 K3 over K3 K1 K2 K3 (upper row first). K3 and K2 have their centroids at the
# centre; K0 and K1, one unit each, sit half a pitch off it in opposite directions.
set fbr_cell flagic_fbrh
set fbr_rows {{3 2 0 3} {3 1 2 3}}
source [file join [file dirname [info script]] flagic_fbr.tcl]
