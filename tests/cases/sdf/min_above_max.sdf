// sta_top.sdf with min above max on the rise of buffer_in/X -> inverter_a/A
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sta_top")
 (VENDOR "werom")
 (PROGRAM "werom")
 (DIVIDER /)
 (VOLTAGE 1.2::1.2)
 (PROCESS "typ")
 (TEMPERATURE 25::25)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "sta_top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in buffer_in/A (1.5:2:2.5) (3.5:4:4.5))
    (INTERCONNECT buffer_in/X inverter_a/A (14.75:13:12.25) (10.5:11:11.5))
    (INTERCONNECT buffer_in/X buffer_out/A (18:19:21) (22:23.5:25))
    (INTERCONNECT inverter_a/Y inverter_b/A (7.5:8:9) (6:6.5:7.25))
    (INTERCONNECT inverter_b/Y out_a (4:4.5:5.5) (5:5.5:6))
    (INTERCONNECT buffer_out/X out_b (3:3.25:3.5) (2.5:2.75:3))
   )
  )
 )
)
