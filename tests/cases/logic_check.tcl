# inputs of the flop and comparator check (frames::check_logic): piecewise-linear traces as
# {time volts ...}, 1.8 V supply; edges at half the supply. clock edges: ckn rises at 10 ns and
# falls at 20 ns, cksb rises at 20 ns, troa rises at 30 ns; prem is high from 40 to 45 ns and
# every comparator falls 1.5 ns into it

set logic_base [dict create \
    vdd_pin {0.0 1.8 60e-9 1.8} \
    ckn {0.0 0.0 9.5e-9 0.0 10.5e-9 1.8 19.5e-9 1.8 20.5e-9 0.0} \
    cksb {0.0 0.0 19.5e-9 0.0 20.5e-9 1.8} \
    s390 {0.0 0.0 10.9e-9 0.0 11.9e-9 1.8} \
    s400 {0.0 0.0 20.5e-9 0.0 21.5e-9 1.8} \
    troa {0.0 0.0 29.5e-9 0.0 30.5e-9 1.8 41e-9 1.8 42e-9 0.0} \
    ord {0.0 0.0 30.9e-9 0.0 31.9e-9 1.8} \
    trob {0.0 0.0 33.5e-9 0.0 34.5e-9 1.8 41e-9 1.8 42e-9 0.0} \
    tror {0.0 0.0} \
    prem {0.0 0.0 39.5e-9 0.0 40.5e-9 1.8 44.5e-9 1.8 45.5e-9 0.0} \
    prer {0.0 0.0}]

# changes to the base, each a dict of traces that replace the base's
set logic_cases [dict create \
    good_1p4 {} \
    s400_later {s400 {0.0 0.0 21.3e-9 0.0 22.3e-9 1.8}} \
    s390_later {s390 {0.0 0.0 11.3e-9 0.0 12.3e-9 1.8}} \
    s390_late {s390 {0.0 0.0 16.9e-9 0.0 17.9e-9 1.8}} \
    s390_after_falling_edge {s390 {0.0 0.0 20.9e-9 0.0 21.9e-9 1.8}} \
    s390_before_any_edge {s390 {0.0 0.0 4.5e-9 0.0 5.5e-9 1.8}} \
    s390_before_edge_then_late {s390 {0.0 0.0 4.5e-9 0.0 5.5e-9 1.8 16.5e-9 1.8 17.5e-9 0.0}} \
    ord_late {ord {0.0 0.0 34.5e-9 0.0 35.5e-9 1.8}} \
    s400_late_falling {s400 {0.0 0.0 20.5e-9 0.0 21.5e-9 1.8 25.5e-9 1.8 26.5e-9 0.0}} \
    trob_double {trob {0.0 0.0 33.5e-9 0.0 34.5e-9 1.8 35.5e-9 1.8 36.5e-9 0.0 37.5e-9 0.0 38.5e-9 1.8 41e-9 1.8 42e-9 0.0}} \
    tror_two_trips_then_three {tror {0.0 0.0 2e-9 1.8 3e-9 0.0 50e-9 0.0 51e-9 1.8 52e-9 1.8 53e-9 0.0 54e-9 0.0 55e-9 1.8}
        prer {0.0 0.0 19.5e-9 0.0 20.5e-9 1.8 24.5e-9 1.8 25.5e-9 0.0}} \
    tror_three_trips_then_two {tror {0.0 0.0 2e-9 1.8 3e-9 0.0 5e-9 0.0 6e-9 1.8 50e-9 1.8 51e-9 0.0 52e-9 0.0 53e-9 1.8}
        prer {0.0 0.0 19.5e-9 0.0 20.5e-9 1.8 24.5e-9 1.8 25.5e-9 0.0}} \
    trip_in_reset {troa {0.0 0.0 29.5e-9 0.0 30.5e-9 1.8 41e-9 1.8 42e-9 0.0 42.5e-9 0.0 43.5e-9 1.8}}]
