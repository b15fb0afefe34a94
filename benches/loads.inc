* idac8 loads outside the macro, ioutp through the meter vmeas
vmeas ioutp loadp 0
rloadp loadp 0 500
cloadp loadp 0 2p
rloadn ioutn 0 500
cloadn ioutn 0 2p
