# Fixed net sample

# Each net is one driver, one straight wire and one load cell. The delay stage takes the
# load from the CLK pin of the load cell in the corner's written library.
namespace eval ovenwire::sample {
    # name driver load layer length_um slew_ps density
    variable nets {
        x1_m4_25 ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9
        x1_m4_40 ICGx1_ASAP7_75t_R DHLx1_ASAP7_75t_R M4 40 15 9.95e9
        x1_m4_60 ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R M4 60 120 9.95e9
        x1_m4_150 ICGx1_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 150 15 9.95e9
        x1_m5_25 ICGx1_ASAP7_75t_R DHLx1_ASAP7_75t_R M5 25 120 9.95e9
        x1_m5_60 ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M5 60 15 9.95e9
        x1_m5_150 ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R M5 150 120 9.95e9
        x1_m6_25 ICGx1_ASAP7_75t_R DLLx1_ASAP7_75t_R M6 25 15 9.95e9
        x1_m6_60 ICGx1_ASAP7_75t_R DHLx1_ASAP7_75t_R M6 60 120 9.95e9
        x1_m6_150 ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M6 150 15 9.95e9
        x1_m7_25 ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R M7 25 120 9.95e9
        x1_m7_60 ICGx1_ASAP7_75t_R DLLx1_ASAP7_75t_R M7 60 15 9.95e9
        x1_m7_150 ICGx1_ASAP7_75t_R DHLx1_ASAP7_75t_R M7 150 120 9.95e9
        x4_m4_60 ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 60 120 9.95e9
        x4_m4_150 ICGx4_ASAP7_75t_R SDFHx1_ASAP7_75t_R M4 150 15 9.95e9
        x4_m4_300 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 300 120 9.95e9
        x4_m5_60 ICGx4_ASAP7_75t_R DHLx1_ASAP7_75t_R M5 60 15 9.95e9
        x4_m5_150 ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M5 150 120 9.95e9
        x4_m5_300 ICGx4_ASAP7_75t_R SDFHx1_ASAP7_75t_R M5 300 15 9.95e9
        x4_m6_150 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M6 150 120 9.95e9
        x4_m6_300 ICGx4_ASAP7_75t_R DHLx1_ASAP7_75t_R M6 300 15 9.95e9
        x4_m7_150 ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M7 150 120 9.95e9
        x4_m7_300 ICGx4_ASAP7_75t_R SDFHx1_ASAP7_75t_R M7 300 15 9.95e9
        stress_x4_m4_300 ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 300 15 1e11
        stress_x1_m7_150 ICGx1_ASAP7_75t_R DLLx1_ASAP7_75t_R M7 150 120 1e11
    }
}
