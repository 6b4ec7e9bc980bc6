# flagic_fbrh: layout of the half FBR (cells/flagic_fbrh.spice, groups 1u 1u 2u 4u), drawn by the
# full cell's script with the half cell's array. Run in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/flagic_fbrh.tcl
# Row: K3 K3 K2 K0 K1 K2 K3 K3. K3 and K2 have their centroids at the centre; K0 and K1, one unit
# each, sit half a pitch off it in opposite directions.
set fbr_cell flagic_fbrh
set fbr_rows {3 3 2 0 1 2 3 3}
source [file join [file dirname [info script]] flagic_fbr.tcl]
