# ASAP7 metal stack

# Sizes are in um. Each layer is twice as thick as its LEF width, and the
# dielectric below it is as tall as the layer is thick.
namespace eval ovenwire::stack {
    variable reference_temperature 25.0
    variable layers {
        M1 {thickness 0.036 height 0.036 length 10}
        M2 {thickness 0.036 height 0.036 length 20}
        M3 {thickness 0.036 height 0.036 length 40}
        M4 {thickness 0.048 height 0.048 length 80}
        M5 {thickness 0.048 height 0.048 length 200}
        M6 {thickness 0.064 height 0.064 length 400}
        M7 {thickness 0.064 height 0.064 length 800}
        M8 {thickness 0.080 height 0.080 length 1000}
        M9 {thickness 0.080 height 0.080 length 2000}
    }
}
