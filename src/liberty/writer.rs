// Liberty writer
