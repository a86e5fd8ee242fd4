* ============================================================================
* responder.spice    array acknowledge stand-in for pixel testbenches
* ============================================================================
* Bench equipment, not part of the IP. The pixel drops its request as soon
* as ack rises, while a single RC node still sits at the buffer threshold,
* so one stage would chatter and give a short ack. Three RC stages of about
* 0.33 us each give 0.96 us to ack rising and 1.0 us to ack falling (tt).

.subckt responder req_on req_off ack vdd vss

* ---------------------------------------------------------------- either request
xany    req_on req_off vss vss vdd vdd any sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- delay line
rfirst  any      first_rc  530k
cfirst  first_rc vss       1p
xfirst  first_rc vss vss vdd vdd first  sky130_fd_sc_hd__buf_1

rsecond first    second_rc 530k
csecond second_rc vss      1p
xsecond second_rc vss vss vdd vdd second sky130_fd_sc_hd__buf_1

rthird  second   third_rc  530k
cthird  third_rc vss       1p

* ---------------------------------------------------------------- restore
xack    third_rc vss vss vdd vdd ack sky130_fd_sc_hd__buf_1
.ends responder
