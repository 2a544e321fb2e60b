# Fixed net sample

# Each net is one driver, one straight wire and one load cell. The delay stage takes the
# load from the CLK pin of the load cell in the corner's written library. The nets on M2 and
# M3, at the ends of the slew axis and the longest ICGx4 nets are the classes where the model
# was found weakest; every ICGx4 net of 200 um or more is shielded, with its effective
# capacitance below half its total.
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
        x1_m2_40 ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M2 40 5 9.95e9
        x1_m3_100 ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R M3 100 320 9.95e9
        x4_m2_300 ICGx4_ASAP7_75t_R DHLx1_ASAP7_75t_R M2 300 5 9.95e9
        x4_m3_200 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M3 200 320 9.95e9
        x4_m4_480 ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 480 40 9.95e9
        x4_m7_600 ICGx4_ASAP7_75t_R SDFHx1_ASAP7_75t_R M7 600 160 9.95e9
        stress_x4_m4_300 ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 300 15 1e11
        stress_x1_m7_150 ICGx1_ASAP7_75t_R DLLx1_ASAP7_75t_R M7 150 120 1e11
    }
}
