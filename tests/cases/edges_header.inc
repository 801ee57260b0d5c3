* Edge runs on synthetic waveforms

* no models: the synthetic fixture holds every element
