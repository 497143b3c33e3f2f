+ ad=1.0
* continuation first
