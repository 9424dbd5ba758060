* no devices: for netlists of passive parts only
.lib tt
.endl tt
