* OPERATING-POINT START FOR THE FRONT END
* From zero every DEM state failed over into gmin or source stepping, 1500 to 2600 Newton iterations for
* most of them. Started near the solution, with the PMOS gates counted down from the supply, each
* converges directly in about 30. Under the default tolerances such a start stops short (0.5 mV on an
* emitter), so they are tightened, and the emitters then agree with the stepped solution within 0.1 nV.
.nodeset v(pbias)={vsupply-1.35} v(pcasc)={vsupply-1.2} v(nbias)=0.67 v(vcm)=0.49 v(vmid)=0.89
+ v(xbias.xamp.mirror)={vsupply-0.99} v(xbias.xamp.stage1)={vsupply-0.99} v(xbias.xamp.tail)=0.17
+ v(xbias.xcore.cmref)=1.08 v(xbias.xcore.midref)=0.89 v(xbias.xcore.mmirror)={vsupply-1.03}
+ v(xbias.xcore.mtail)=0.3 v(xbias.xcore.sense)=0
+ v(xota.fold1)=0.18 v(xota.fold2)=0.91 v(xota.mirror)={vsupply-1.18} v(xota.ncasc)=0.9
+ v(xota.pbias)={vsupply-1.15} v(xota.pcasc)={vsupply-0.94} v(xota.tail)=1.0 v(xota.top1)={vsupply-0.2}
+ v(xota.top2)={vsupply}
.option reltol=1e-6 vntol=1e-9
