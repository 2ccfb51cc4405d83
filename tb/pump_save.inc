* Included inside a deck's control block, before its run. The deck sets
* pump_path to the pump instance first. Saves the inner pump nets that
* tb/pump_stress.inc reads, which checks that each one is there.
save v({$pump_path}.s1) v({$pump_path}.s2) v({$pump_path}.s3) v({$pump_path}.s4) v({$pump_path}.s5)
save v({$pump_path}.a1) v({$pump_path}.b1) v({$pump_path}.a2) v({$pump_path}.b2) v({$pump_path}.a3) v({$pump_path}.b3)
save v({$pump_path}.a4) v({$pump_path}.b4) v({$pump_path}.a5) v({$pump_path}.b5) v({$pump_path}.a6) v({$pump_path}.b6)
save v({$pump_path}.a5m) v({$pump_path}.b5m) v({$pump_path}.a6m) v({$pump_path}.b6m)
save v({$pump_path}.ga1) v({$pump_path}.gb1) v({$pump_path}.ga2) v({$pump_path}.gb2) v({$pump_path}.ga3) v({$pump_path}.gb3)
save v({$pump_path}.ga4) v({$pump_path}.gb4) v({$pump_path}.ga5) v({$pump_path}.gb5)
save v({$pump_path}.gpa1) v({$pump_path}.gpb1) v({$pump_path}.gpa2) v({$pump_path}.gpb2) v({$pump_path}.gpa3) v({$pump_path}.gpb3)
save v({$pump_path}.gpa4) v({$pump_path}.gpb4) v({$pump_path}.gpa5) v({$pump_path}.gpb5) v({$pump_path}.gpa6) v({$pump_path}.gpb6)
