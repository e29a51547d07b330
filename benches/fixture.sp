* elavo bench fixture
* The bench that includes these lines sources vsup, iref1 and iref2 on node sup.
.param ibias1=0.375m ibias2=0.7m
.param lsupply=0.5n lpin=5p lshared=1p rsub=0

* feed the supply
rfeed sup feed 0.5
lfeed feed vcc {lsupply}

* return each ground pin on its own, then through one shared path
* rsub stands for the resistance of the integrator's substrate contact
lvss1 vss1 gjoin {lpin}
lvss2 vss2 gjoin {lpin}
rvsub vsub subfeed {rsub}
lvsub subfeed gjoin {lpin}
lshare gjoin 0 {lshared}

* feed the logic supply
* vddl takes its typical 1.2 V where the corner carries no vddl, as in the
* core's own configuration, and signoff's later value wins elsewhere.
.param vddl=1.2
vlogic logic 0 dc {vddl}
rlogic logic vddl 0.5
