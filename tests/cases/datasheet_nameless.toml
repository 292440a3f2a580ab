[[spec]]
figure = "ac.gain_db"
