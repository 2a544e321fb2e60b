/* Made-up driver view at tt, standing in for build/drivers/tt/ovenwire_drivers_tt.lib in the report tests */
library (ovenwire_drivers_tt) {
  cell (ICGx1_ASAP7_75t_R) {
  }
}
