* ============================================================================
* responder.spice    array acknowledge stand-in for pixel testbenches
* ============================================================================
* Bench equipment, not part of the IP. Two RC stages of about 0.5 us each
* give the 1 us delay on both edges. One stage alone would chatter, because
* the pixel drops its request just as ack rises, while that RC node still
* sits at the buffer threshold.

.subckt responder req_on req_off ack vdd vss

* ---------------------------------------------------------------- either request
xany    req_on req_off vss vss vdd vdd any sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- delay
rfirst  any      first_rc  720k
cfirst  first_rc vss       1p
xfirst  first_rc vss vss vdd vdd first sky130_fd_sc_hd__buf_1
rsecond first    second_rc 720k
csecond second_rc vss      1p

* ---------------------------------------------------------------- restore
xack    second_rc vss vss vdd vdd ack sky130_fd_sc_hd__buf_1
.ends responder
