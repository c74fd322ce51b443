# ==============================================================================
# routed_image.tcl   image of the routed lane logic
# ==============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb

# Signal routing from Metal2 up, without the power grid and the cells, which
# keeps the image small
proc draw_routed { } {
  gui::set_display_controls "*"              visible false
  gui::set_display_controls "Layers/*"       visible true
  gui::set_display_controls "Layers/Metal1"  visible false
  gui::set_display_controls "Layers/Via1"    visible false
  gui::set_display_controls "Nets/*"         visible true
  gui::set_display_controls "Nets/Power"     visible false
  gui::set_display_controls "Nets/Ground"    visible false
  gui::set_display_controls "Shape Types/*"  visible true
  gui::set_display_controls "Misc/Scale bar" visible true
  gui::fit
  save_image -width $::env(IMAGE_WIDTH) $::env(IMAGE_PNG)
}

gui::show draw_routed false
