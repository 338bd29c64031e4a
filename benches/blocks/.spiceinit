* ngspice start-up for the block benches: the kit's compiled models, one thread.
set num_threads=1
set ng_nomodcheck
setcs sourcepath = ( $sourcepath /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models )
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
