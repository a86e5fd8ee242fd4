* ============================================================================
* responder.spice    array acknowledge stand-ins for pixel testbenches
* ============================================================================
* Bench equipment, not part of the IP. responder answers as a fast four-phase
* arbiter does, with ack about 30 ns after req in both directions.
* responder_slow keeps the first cut's slower answer (about 1 us each way).

.subckt responder req_on req_off ack vdd vss

* ---------------------------------------------------------------- either request
xany    req_on req_off vss vss vdd vdd any sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- delay line
rfirst  any      first_rc  10k
cfirst  first_rc vss       1p
xfirst  first_rc vss vss vdd vdd first  sky130_fd_sc_hd__buf_1
rsecond first    second_rc 10k
csecond second_rc vss      1p

* ---------------------------------------------------------------- restore
xack    second_rc vss vss vdd vdd ack sky130_fd_sc_hd__buf_2
.ends responder

.subckt responder_slow req_on req_off ack vdd vss

* ---------------------------------------------------------------- either request
xany    req_on req_off vss vss vdd vdd any sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- delay line
* three RC stages, each restored by a buffer, so that a slow RC node never
* sits at a buffer threshold for long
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
.ends responder_slow
