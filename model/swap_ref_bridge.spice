* Reference into the detector

* Drive the detector's reference input
aref_pfd [ref] [ref_pfd] edge_drive
cw_ref ref_pfd 0 15f
