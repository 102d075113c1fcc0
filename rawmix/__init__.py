"""rawmix: model, trim and waveform measurements of the 94 GHz receive front end."""
