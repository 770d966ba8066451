* Divider output into the detector

* Drive the detector's feedback input
afb_pfd [fb] [fb_pfd] edge_drive
cw_fb fb_pfd 0 10f
